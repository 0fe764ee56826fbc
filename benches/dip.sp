unaref supply dip to 0.6 V while running
* ------------------------------------------------------------------------------
* dip.sp  Running at 300 us, 0.6 V from 310 to 360 us, 1 ms return
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

vsup   supply 0 pwl(0 1m 1u 1m 11u {vdd} 300u {vdd} 310u 0.6 360u 0.6 1.36m {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
save v(vref) v(supply) v(xref.xstart.s) v(xref.kick_n) v(xref.pc)
tran 0.5u 1.76m
wrdata dip_vref.txt v(vref)

* highest Vref while the supply is below its range
let below = v(supply) lt 1.62
let dip_low_peak_mv = vecmax(v(vref) * below) * 1000
echo "dip_low_peak_mv = $&dip_low_peak_mv"

* start-up state at the end
let last = length(v(vref)) - 1
let dip_final_mv = v(vref)[last] * 1000
let s_end_v = v(xref.xstart.s)[last]
let kick_n_end_v = v(xref.kick_n)[last]
let pc_end_v = v(xref.pc)[last]
echo "dip_final_mv = $&dip_final_mv"
echo "s_end_v = $&s_end_v"
echo "kick_n_end_v = $&kick_n_end_v"
echo "pc_end_v = $&pc_end_v"
.endc
.end
