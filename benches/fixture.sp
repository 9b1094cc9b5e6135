* camshare whole-circuit fixture: the macro, its controller and the bench sources
* Benches include design/camshare_analog.sp and benches/controller.sp ahead of this,
* set the parameters force, fcode and trim, the history preset history_p and history_n
* with preset_hold (1 holds it through the start-up clear, 0 leaves it to the clear),
* give the same preset to xana.hist_p and xana.hist_n with .ic (numbers only, ngspice
* evaluates no expression there), and drive the nodes srcp and srcn.

* reltol=1e-3 halves the time of a frame against 1e-4. At typical it moved the held voltage of
* the first conversion by 0.12 mV (0.01 LSB) and left its code unchanged.
.options method=gear reltol=1e-3 rshunt=1e11

* rshunt puts 100 Gohm from every node to ground. Unit top plates, lines and the comparator
* node have no DC path but off-switch leakage, which the PSP models leave out, so the operating
* point was singular without it (all nodes NaN). At 0.4 V differential it drains a held unit by
* under 20 uV in the 230 ns that the unit holds.

* controller output delay after the buffered CLK
* The controller's outputs must leave between 0.1 and 1.5 ns after the buffered CLK
* edge: the late bound leaves the DAC 4.25 ns to settle before the strobe, and the early
* bound keeps a tap enable from moving before the tap gate's own CLK has fallen.
* The late bound is what the routed controller meets at the flow's slow corner, where its
* clock tree and an output flop take 1.0 ns and the XOR-joined line switches 1.3 ns
* (flow/camshare_ctrl.sdc). Each corner runs at its bound: slow at the late one, fast at
* the early one, typical between.
.param ctrl_bound={vdd < 1.14 ? 1.5n : (vdd > 1.26 ? 0.1n : 0.8n)}

* output edges of a kit sg13g2_buf_1 into one switch driver's input (ctrl_edges bench, 10 to 90 %
* over 0.8), so that each output's 50 % point lands on the bound
.param ctrl_rise={vdd < 1.14 ? 171p : (vdd > 1.26 ? 90p : 121p)}
.param ctrl_fall={vdd < 1.14 ? 132p : (vdd > 1.26 ? 75p : 90p)}
.param ctrl_tco={ctrl_bound - (ctrl_rise + ctrl_fall)/4}

* supplies, analog and controller apart
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* references and common mode through 20 ohm
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 20
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 20
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 20

* 80 MHz clock through 50 ohm, 100 ps edges, falling edges at 6.3 ns + k 12.5 ns
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclk clk_s clk 50

* reset pulse, released in the first CLK-high half, so that the second falling edge after it
* is F0 of frame 0 (18.8 ns)
* RST_N starts high and falls at 1 ns, because the co-simulated flops see a reset only on its
* falling edge, and a level held low from time zero left them unknown. The start-up clear is on
* from the fall of RST_N to F0, so it takes the history to VCM whatever the .ic preset was.
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.4n 0 3.5n {vdd})

* history preset
* The clear takes the history to VCM, so a 1 ohm switch holds the preset through it and opens
* 3 ns after F0, once the controller's outputs have left the clear (1.5 ns at the late bound)
* and before IN_A closes at R0. Frame 0 does not touch the history.
vhist_p0 hist_p0 0 {history_p}
vhist_n0 hist_n0 0 {history_n}
vhold hold 0 pwl(0 {vdd*preset_hold} 21.8n {vdd*preset_hold} 21.9n 0)
shist_p xana.hist_p hist_p0 hold 0 preset_switch
shist_n xana.hist_n hist_n0 hold 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0.05 ron=1 roff=1e15)

* input, 500 ohm a side
rinp srcp vinp 500
rinn srcn vinn 500

* test mode and trim code, static
vforce force 0 {vdd*force}
vfcode6 fcode6 0 {vdd*(floor(fcode/64) - 2*floor(fcode/128))}
vfcode5 fcode5 0 {vdd*(floor(fcode/32) - 2*floor(fcode/64))}
vfcode4 fcode4 0 {vdd*(floor(fcode/16) - 2*floor(fcode/32))}
vfcode3 fcode3 0 {vdd*(floor(fcode/8) - 2*floor(fcode/16))}
vfcode2 fcode2 0 {vdd*(floor(fcode/4) - 2*floor(fcode/8))}
vfcode1 fcode1 0 {vdd*(floor(fcode/2) - 2*floor(fcode/4))}
vfcode0 fcode0 0 {vdd*(floor(fcode/1) - 2*floor(fcode/2))}
vtrim0 trim0 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}

* macro
xana vinp vinn vrefp vrefn vcm clk vdd 0 trim0 trim1 trim2 trim3 clk_buf comp_q
+ in_a in_b pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb
+ en_a0 en_a1 en_a2 en_a3 en_a4 en_a5 en_a6 en_a7 en_a8 en_a9 en_a10 en_a11 en_a12 en_a13 en_a14 en_a15
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9 en_b10 en_b11 en_b12 en_b13 en_b14 en_b15
+ a8u a8d a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d
+ camshare_analog

* comparator decision into the controller's first standard cell
xcin comp comp_q vddd 0 sg13g2_buf_1

* controller
xctrl clk_buf rst_n comp force fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+ in_a in_b pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb
+ en_a0 en_a1 en_a2 en_a3 en_a4 en_a5 en_a6 en_a7 en_a8 en_a9 en_a10 en_a11 en_a12 en_a13 en_a14 en_a15
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9 en_b10 en_b11 en_b12 en_b13 en_b14 en_b15
+ a8u a8d a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dbank vddd 0 controller tco={ctrl_tco} trise={ctrl_rise} tfall={ctrl_fall}

