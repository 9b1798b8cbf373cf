# Inputs to the thesis model: each command and "ok" or the words of its error
# $theory_tank is the 4.7 nH, Q = 40 tank and $theory_g0 its critical conductance.

{theory::tank 4.7e-9 40} ok
{theory::tank 4.7e-9 1.0001} ok
{theory::tank 4.7e-9 1} {Q is 1, the tank rings at its critical conductance only above 1}
{theory::tank 1e-15 40} ok
{theory::tank 4.7e-9 0} {Q is 0, it must be above 0}
{theory::tank 4.7e-9 -40} {Q is -40, it must be above 0}
{theory::tank 0 40} {L is 0, it must be above 0}
{theory::tank -4.7e-9 40} {L is -4.7e-9, it must be above 0}
{theory::tank 4.7n 40} {L is '4.7n', not a finite number}
{theory::tank 4.7e-9 forty} {Q is 'forty', not a finite number}
{theory::tank 4.7e-9 NaN} {Q is 'NaN', not a finite number}
{theory::tank Inf 40} {L is 'Inf', not a finite number}
{theory::tank 4.7e-9 40 0} {f0 is 0, it must be above 0}
{theory::tank 4.7e-9} {wrong # args}
{theory::tank {} 40} {L is '', not a finite number}
{theory::critical {l 4.7e-9 q 40} } {the tank has no f0}
{theory::critical {l 4.7e-9 q} } {the tank is not a dictionary}
{theory::critical $theory_tank -1e-6} {bank loss is -1e-6, it must not be negative}
{theory::critical $theory_tank 0 0} ok
{theory::delta $theory_tank 0 1e-3} {G0 is 0, it must be above 0}
{theory::delta $theory_tank $theory_g0 one} {Gm is 'one', not a finite number}
{theory::step_rise $theory_tank $theory_g0 3e-3 1e-3 0.1} ok
{theory::step_rise $theory_tank $theory_g0 3e-3 0.1 1e-3} {the second amplitude must be the larger}
{theory::step_rise $theory_tank $theory_g0 3e-3 1e-3 1e-3} {the second amplitude must be the larger}
{theory::step_rise $theory_tank $theory_g0 3e-3 0 1e-3} {lower amplitude is 0, it must be above 0}
{theory::step_rise $theory_tank $theory_g0 [expr {$theory_g0 * 1.000001}] 1e-3 0.1} ok
{theory::step_rise $theory_tank $theory_g0 $theory_g0 1e-3 0.1} {so the tank does not grow}
{theory::step_rise $theory_tank $theory_g0 [expr {$theory_g0 * 0.999999}] 1e-3 0.1} {so the tank does not grow}
{theory::step $theory_tank $theory_g0 $theory_g0 3e-3} {so the tank is not damped}
{theory::step $theory_tank $theory_g0 1.8e-3 $theory_g0} {so the tank does not grow}
{theory::step_gain $theory_tank $theory_g0 3e-3 -1e-9} {time after the step is -1e-9, it must not be negative}
{theory::step_gain $theory_tank $theory_g0 3e-3 0} ok
{theory::step_gain $theory_tank $theory_g0 $theory_g0 1e-9} {so the tank does not grow}
{theory::slope_rise $theory_tank $theory_g0 2e4 1e-3 1e-3 0.1} ok
{theory::slope_rise $theory_tank $theory_g0 2e4 1e-3 0.999e-3 0.1} {below the envelope at the crossing}
{theory::slope_rise $theory_tank $theory_g0 2e4 1e-3 0.1 1e-2} {the second amplitude must be the larger}
{theory::slope_rise $theory_tank $theory_g0 2e4 0 1e-3 0.1} {envelope at the crossing is 0, it must be above 0}
{theory::slope $theory_tank $theory_g0 -2e4} {does not raise Gm through G0}
{theory::slope $theory_tank $theory_g0 0} {does not raise Gm through G0}
{theory::slope $theory_tank $theory_g0 2e-9} ok
{theory::slope $theory_tank $theory_g0 1e-19} ok
{theory::snr 100e-6 2e-3 250e-9 27 1} ok
{theory::snr 100e-6 2e-3 250e-9 27 0.999} {the noise factor is 0.999, it cannot be below 1}
{theory::snr 100e-6 2e-3 250e-9 -273.15 2} {is not above absolute zero}
{theory::snr 100e-6 2e-3 250e-9 -273.14 2} ok
{theory::snr 0 2e-3 250e-9 27 2} {input amplitude is 0, it must be above 0}
{theory::snr 100e-6 2e-3 0 27 2} {window is 0, it must be above 0}
{theory::ratio 100e-6 2e-3 250e-9 hot 2} {temperature is 'hot', not a finite number}
{theory::offset_loss 1.6e6 -250e-9} {window is -250e-9, it must be above 0}
{theory::offset_loss 1.6e6 250e-9} ok
{theory::window 1e6 0} {window is 0, it must be above 0}
{theory::window -1.5e9 250e-9} {beyond what the weights can hold}
{theory::window -1.39e9 250e-9} ok
{theory::window 3e9 250e-9} ok
{theory::window -1e6 250e-9} ok
{theory::gm_at {0 1e-3 1e-9} 0} {is not a list of time and Gm pairs}
{theory::gm_at {1e-9 1e-3 0 2e-3} 0} {the quench times are not in order}
{theory::gm_at {} 0} {is not a list of time and Gm pairs}
{theory::width $theory_tank $theory_g0 {0 1e-3} 1e-9 1e-9} {not after its start}
{theory::width $theory_tank $theory_g0 {0 1e-3} 0 1e-9} ok
{theory::regen_gain $theory_tank $theory_g0 [list 0 [expr {$theory_g0 - 2 * [dict get $theory_tank c] * 2.9e9}]] 0 250e-9} {the regenerative gain overflows}
{theory::regen_gain $theory_tank $theory_g0 [list 0 [expr {$theory_g0 - 2 * [dict get $theory_tank c] * 2.7e9}]] 0 250e-9} ok
