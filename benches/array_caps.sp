Capacitance at the bank units' top plates of the extracted cdac_array
* Every port but the one measured is at AC ground, so each figure is the unit's own MIM
* plus all the parasitic capacitance of its plate, island and track. A lone unit MIM
* (xref) gives the part to take away, and the currents into the other bank's ports give
* the coupling between a bank-A and a bank-B top plate. Last, the MIM model is zeroed, and
* the current from each line into its groups' bottom plates is then the finger capacitor
* together with every other wire between them.

xarr ta0_p ta1_p ta2_p ta3_p ta4_p ta5_p ta6_p ta7_p ta8_p ta9_p ta10_p ta11_p ta12_p ta13_p
+ ta14_p ta15_p tb0_p tb1_p tb2_p tb3_p tb4_p tb5_p tb6_p tb7_p tb8_p tb9_p tb10_p tb11_p tb12_p
+ tb13_p tb14_p tb15_p 0 0 0 ba8_p ba4_p ba2_p bb8_p bb4_p bb2_p 0 0 0 0 0 0 0 0 0 0 0 0 0 la_p
+ lb_p ta0_n ta1_n ta2_n ta3_n ta4_n ta5_n ta6_n ta7_n ta8_n ta9_n ta10_n ta11_n ta12_n ta13_n
+ ta14_n ta15_n tb0_n tb1_n tb2_n tb3_n tb4_n tb5_n tb6_n tb7_n tb8_n tb9_n tb10_n tb11_n tb12_n
+ tb13_n tb14_n tb15_n 0 0 0 ba8_n ba4_n ba2_n bb8_n bb4_n bb2_n 0 0 0 0 0 0 0 0 0 0 0 0 0 la_n
+ lb_n 0 0 cdac_array

* the lines and the switched groups, for the finger capacitors
vla_p la_p 0 dc 0 ac 0
vba8_p ba8_p 0 dc 0 ac 0
vba4_p ba4_p 0 dc 0 ac 0
vba2_p ba2_p 0 dc 0 ac 0
vlb_p lb_p 0 dc 0 ac 0
vbb8_p bb8_p 0 dc 0 ac 0
vbb4_p bb4_p 0 dc 0 ac 0
vbb2_p bb2_p 0 dc 0 ac 0
vla_n la_n 0 dc 0 ac 0
vba8_n ba8_n 0 dc 0 ac 0
vba4_n ba4_n 0 dc 0 ac 0
vba2_n ba2_n 0 dc 0 ac 0
vlb_n lb_n 0 dc 0 ac 0
vbb8_n bb8_n 0 dc 0 ac 0
vbb4_n bb4_n 0 dc 0 ac 0
vbb2_n bb2_n 0 dc 0 ac 0

* one source a top plate
vta0_p ta0_p 0 dc 0 ac 0
vta1_p ta1_p 0 dc 0 ac 0
vta2_p ta2_p 0 dc 0 ac 0
vta3_p ta3_p 0 dc 0 ac 0
vta4_p ta4_p 0 dc 0 ac 0
vta5_p ta5_p 0 dc 0 ac 0
vta6_p ta6_p 0 dc 0 ac 0
vta7_p ta7_p 0 dc 0 ac 0
vta8_p ta8_p 0 dc 0 ac 0
vta9_p ta9_p 0 dc 0 ac 0
vta10_p ta10_p 0 dc 0 ac 0
vta11_p ta11_p 0 dc 0 ac 0
vta12_p ta12_p 0 dc 0 ac 0
vta13_p ta13_p 0 dc 0 ac 0
vta14_p ta14_p 0 dc 0 ac 0
vta15_p ta15_p 0 dc 0 ac 0
vtb0_p tb0_p 0 dc 0 ac 0
vtb1_p tb1_p 0 dc 0 ac 0
vtb2_p tb2_p 0 dc 0 ac 0
vtb3_p tb3_p 0 dc 0 ac 0
vtb4_p tb4_p 0 dc 0 ac 0
vtb5_p tb5_p 0 dc 0 ac 0
vtb6_p tb6_p 0 dc 0 ac 0
vtb7_p tb7_p 0 dc 0 ac 0
vtb8_p tb8_p 0 dc 0 ac 0
vtb9_p tb9_p 0 dc 0 ac 0
vtb10_p tb10_p 0 dc 0 ac 0
vtb11_p tb11_p 0 dc 0 ac 0
vtb12_p tb12_p 0 dc 0 ac 0
vtb13_p tb13_p 0 dc 0 ac 0
vtb14_p tb14_p 0 dc 0 ac 0
vtb15_p tb15_p 0 dc 0 ac 0
vta0_n ta0_n 0 dc 0 ac 0
vta1_n ta1_n 0 dc 0 ac 0
vta2_n ta2_n 0 dc 0 ac 0
vta3_n ta3_n 0 dc 0 ac 0
vta4_n ta4_n 0 dc 0 ac 0
vta5_n ta5_n 0 dc 0 ac 0
vta6_n ta6_n 0 dc 0 ac 0
vta7_n ta7_n 0 dc 0 ac 0
vta8_n ta8_n 0 dc 0 ac 0
vta9_n ta9_n 0 dc 0 ac 0
vta10_n ta10_n 0 dc 0 ac 0
vta11_n ta11_n 0 dc 0 ac 0
vta12_n ta12_n 0 dc 0 ac 0
vta13_n ta13_n 0 dc 0 ac 0
vta14_n ta14_n 0 dc 0 ac 0
vta15_n ta15_n 0 dc 0 ac 0
vtb0_n tb0_n 0 dc 0 ac 0
vtb1_n tb1_n 0 dc 0 ac 0
vtb2_n tb2_n 0 dc 0 ac 0
vtb3_n tb3_n 0 dc 0 ac 0
vtb4_n tb4_n 0 dc 0 ac 0
vtb5_n tb5_n 0 dc 0 ac 0
vtb6_n tb6_n 0 dc 0 ac 0
vtb7_n tb7_n 0 dc 0 ac 0
vtb8_n tb8_n 0 dc 0 ac 0
vtb9_n tb9_n 0 dc 0 ac 0
vtb10_n tb10_n 0 dc 0 ac 0
vtb11_n tb11_n 0 dc 0 ac 0
vtb12_n tb12_n 0 dc 0 ac 0
vtb13_n tb13_n 0 dc 0 ac 0
vtb14_n tb14_n 0 dc 0 ac 0
vtb15_n tb15_n 0 dc 0 ac 0

* one bare unit, for the MIM alone
xref ref 0 cap_cmim w=4u l=4u mm_ok=0
vref ref 0 dc 0 ac 0

.control
* at 1 MHz the plates' capacitance alone sets the current
let two_pi_f = 2 * 3.14159265359 * 1e6
setplot const
let mim = 0
let ab = 0
alter vref acmag = 1
ac lin 1 1e6 1e6
let const.mim = mag(i(vref)) / const.two_pi_f
alter vref acmag = 0
destroy all
set bank_a = ( ta0_ ta1_ ta2_ ta3_ ta4_ ta5_ ta6_ ta7_ ta8_ ta9_ ta10_ ta11_ ta12_ ta13_ ta14_ ta15_ )
set bank_b = ( tb0_ tb1_ tb2_ tb3_ tb4_ tb5_ tb6_ tb7_ tb8_ tb9_ tb10_ tb11_ tb12_ tb13_ tb14_ tb15_ )

foreach side p n
  setplot const
  let high = 0
  let low = 1
  let total = 0

  * bank A, with the current into every bank-B port of both sides
  foreach unit $bank_a
    alter v$unit$side acmag = 1
    ac lin 1 1e6 1e6
    let farad = mag(i(v$unit$side)) / const.two_pi_f
    let const.high = max(const.high, farad)
    let const.low = min(const.low, farad)
    let const.total = const.total + farad
    foreach other $bank_b
      foreach far p n
        let const.ab = max(const.ab, mag(i(v$other$far)) / const.two_pi_f)
      end
    end
    alter v$unit$side acmag = 0
    destroy all
  end

  * bank B
  foreach unit $bank_b
    alter v$unit$side acmag = 1
    ac lin 1 1e6 1e6
    let farad = mag(i(v$unit$side)) / const.two_pi_f
    let const.high = max(const.high, farad)
    let const.low = min(const.low, farad)
    let const.total = const.total + farad
    alter v$unit$side acmag = 0
    destroy all
  end

  setplot const
  let low_ff = (low - mim) * 1e15
  let high_ff = (high - mim) * 1e15
  let top_spread_ff = high_ff - low_ff
  let top_parasitic_ff = (total / 32 - mim) * 1e15
  let top_$side = top_parasitic_ff
  let mim_ff = mim * 1e15
  echo "side $side: unit parasitic $&low_ff to $&high_ff fF beside $&mim_ff fF of MIM"
  echo "top_spread_ff = $&top_spread_ff"
  echo "top_parasitic_ff = $&top_parasitic_ff"
end

setplot const
let ab_coupling_ff = ab * 1e15
echo "ab_coupling_ff = $&ab_coupling_ff"

* finger capacitors, per unit against the top-plate parasitic of the same side
altermod cmim_core cj = 0
altermod cmim_core cjsw = 0
foreach weight 8 4 2
  let c$weight = 0
end
foreach side p n
  foreach line a b
    alter vl{$line}_$side acmag = 1
    ac lin 1 1e6 1e6
    foreach weight 8 4 2
      let const.c$weight = mag(i(vb{$line}{$weight}_$side)) / const.two_pi_f
    end
    alter vl{$line}_$side acmag = 0
    destroy all

    setplot const
    foreach weight 8 4 2
      let finger_ff = c$weight * 1e15
      let finger_ratio = finger_ff / $weight / top_$side
      echo "finger_{$line}{$weight}_ff = $&finger_ff"
      echo "finger_ratio = $&finger_ratio"
    end
  end
end
.endc

.end
