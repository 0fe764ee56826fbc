unaref start-up after a 10 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp  10 us ramp to the corner supply, code 16
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* The ramp starts at 1 us: a ramp from t = 0 stops ngspice at 125 C with
* a timestep too small on vdd.
vsup   supply 0 pwl(0 0 1u 0 11u {vdd})
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
tran 0.2u 400u
wrdata startup_vref.txt v(vref)
let final_mv = v(vref)[length(v(vref)) - 1] * 1000
echo "vref_final_mv = $&final_mv"
.endc
.end
