unaref error-amplifier offset in operation
* ------------------------------------------------------------------------------
* amp.sp  Input difference P - A of the closed loop
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

vsup   supply 0 dc {vdd}
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
* Operating points come from a 10 us supply ramp and 70 us of settling, the
* way the part starts. Newton from a guess can land on a false solution of
* the behavioural res_xhigh_po with the R1 string below ground.
optran 0 0 0 250n 80u 10u
op
let vos_mv = (v(xref.p) - v(xref.ax)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
