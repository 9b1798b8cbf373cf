* behavioural tank for the thesis model: L, Rs, C and a negative conductance that steps or ramps

* stated tank and the kick it starts from
.param l = 4.7e-9
.param q = 40
.param f0 = 403.5e6
.param kick = 1e-3
.param c = {1/((2*3.141592653589793*f0)**2*l)}
.param rs = {2*3.141592653589793*f0*l/q}

* step quench: Gm below critical, then above it
.param step_before = 1.8e-3
.param step_after = 3.0e-3
.param step_time = 100e-9

* ramp quench: Gm rising at a fixed slope in S/s
.param ramp_start = 1.0e-3
.param ramp_slope = 2e4
.param stop = 600e-9

* step tank, its envelope from the stored energy
Cs tanks 0 {c}
Ls tanks ls {l}
Rs ls lsp {rs}
Vs lsp 0 0
Bs tanks 0 I = -v(gms)*v(tanks)
Vgms gms 0 PWL(0 {step_before} {step_time} {step_before} {step_time+10e-12} {step_after})
Benvs envs 0 V = sqrt(v(tanks)^2 + {l/c}*i(Vs)^2)

* ramp tank
Cr tankr 0 {c}
Lr tankr lr {l}
Rr lr lrp {rs}
Vr lrp 0 0
Br tankr 0 I = -v(gmr)*v(tankr)
Vgmr gmr 0 PWL(0 {ramp_start} {stop} {ramp_start+ramp_slope*stop})
Benvr envr 0 V = sqrt(v(tankr)^2 + {l/c}*i(Vr)^2)

.ic v(tanks)={kick} v(tankr)={kick}
.options method=trap

.control
set num_threads=1
set noaskquit

* 50 time points per RF period
tran 50p 600n 0 50p uic

meas tran step_level find v(envs) at=100n
meas tran step_from when v(envs)=2m rise=1
meas tran step_to when v(envs)=200m rise=1
meas tran ramp_least min v(envr)
meas tran ramp_least_at min_at v(envr)
meas tran ramp_from when v(envr)=2m rise=1
meas tran ramp_to when v(envr)=200m rise=1
let step_rise = step_to - step_from
let ramp_rise = ramp_to - ramp_from
echo "step_level = $&step_level"
echo "step_rise = $&step_rise"
echo "ramp_least = $&ramp_least"
echo "ramp_least_at = $&ramp_least_at"
echo "ramp_rise = $&ramp_rise"
quit
.endc
.end
