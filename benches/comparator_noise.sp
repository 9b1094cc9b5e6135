camshare comparator noise estimate

.include $ROOT/design/strongarm.sp
.include $ROOT/design/camshare_analog.sp
.include $ROOT/benches/conversion_cm.sp

.options method=gear reltol=1e-4
.csparam vhalf={vdd/2}
.csparam vend={vdd-0.4}

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* clocked noise is an estimate. The input pair's .noise density at the start of evaluation
* is taken through the integrator's noise bandwidth 1/(2 T_int).

* supplies and differential input around common, the node's common mode while converting at
* this corner (benches/conversion_cm.sp)
vsup vdd 0 {vdd}
vcommon cm 0 {common}
vin diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

* evaluation bias for .noise
* A top-level source on the net xheld.int_p drives the subcircuit's own node, because
* ngspice gives the flattened node that name. The integration nodes are held halfway
* through the 0.4 V fall, which keeps the operating point out of the latched state.
xheld inp inn vdd vdd held_q held_qb vdd 0 strongarm
vheld_p xheld.int_p 0 {vdd-0.2}
vheld_n xheld.int_n 0 {vdd-0.2}
hcurrent_p current_p 0 vheld_p 1
hcurrent_n current_n 0 vheld_n 1

* unheld instance for the integration time
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
xdut inp inn clk vdd q qb vdd 0 strongarm

.control
* held nodes check
* A source on a net that the subcircuit no longer has would float and give a wrong figure.
op
if i(vheld_p) > -1u | i(vheld_n) > -1u
  echo held integration nodes draw no current
  quit 1
end

* density of the thermal floor
* Read at 1 GHz. Flicker noise of the short input pair still adds 3 to 7 % at 100 MHz.
noise v(current_p, current_n) vin lin 1 1g 1g
let density_nv = inoise_spectrum*1e9
if density_nv > 0
  echo comparator_noise_density_nv = $&density_nv
  set density_nv = $&density_nv
else
  echo comparator_noise_density_nv failed
  quit 1
end

* integration time
* Integration ends when int_p has fallen by 0.4 V, about the threshold of the latch NMOS
* (xm3, xm4). The strobe edge first kicks int_p above vdd, so the fall is taken from vdd.
* A failed meas leaves t_int at 0 and stops the run.
tran 1p 2n
let t_int = 0
meas tran t_int trig v(xdut.strobe) val=vhalf rise=1 targ v(xdut.int_p) val=vend fall=1
if t_int > 0
  let t_int_ps = t_int*1e12
  echo comparator_t_int_ps = $&t_int_ps
else
  echo comparator_t_int_ps failed
  quit 1
end

* input-referred rms, differential
let noise_uv = $density_nv*1e-9*sqrt(1/(2*t_int))*1e6
echo comparator_noise_uv = $&noise_uv
.endc

.end
