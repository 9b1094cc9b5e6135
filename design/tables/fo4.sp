Inverter delay at fan-out 4
@HEADER@

.subckt inverter in out vdd vss scale=1
xn out in vss vss sg13_lv_nmos w={0.3u*scale} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={0.6u*scale} l=0.13u
.ends

vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)

* shaping stage, measured stage, its fan-out 4 load and the load's own load
x1 in a vdd 0 inverter scale=1
x2 a b vdd 0 inverter scale=4
x3 b c vdd 0 inverter scale=16
x4 c d vdd 0 inverter scale=64

.control
tran 2p 6n
meas tran tphl trig v(a) val=@HALF@ rise=1 targ v(b) val=@HALF@ fall=1
meas tran tplh trig v(a) val=@HALF@ fall=1 targ v(b) val=@HALF@ rise=1
echo "fo4 $&tphl $&tplh"
.endc
.end
