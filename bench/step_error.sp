* lossless LC tank at 403.5 MHz under trapezoidal integration

* tank
L1 tank 0 4.7n
C1 tank 0 {1/((6.283185307179586*403.5e6)**2*4.7e-9)}
.ic v(tank)=0.1
.options method=trap

.control
set num_threads=1
set noaskquit

* run the tank at 30 and at 100 time points per RF period
foreach points 30 100
  let step = 1/403.5e6/$points
  tran $&step 300n 0 $&step uic
  meas tran first when v(tank)=0 rise=10
  meas tran last when v(tank)=0 rise=110
  let error = (100/(last-first)/403.5e6 - 1)*100
  echo "step_error_pct_$points = $&error"
  destroy all
end
quit
.endc
.end
