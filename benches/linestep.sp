unaref line step 1.62 to 1.98 V in 1 us
* ------------------------------------------------------------------------------
* linestep.sp  Vref deviation for a supply step up and back
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* Ramp from 1 us to 1.62 V, settle until 300 us, step up at 300 us and back
* at 500 us, each edge 1 us long.
vsup   supply 0 pwl(0 1m 1u 1m 11u 1.62 300u 1.62 301u 1.98 500u 1.98 501u 1.62 700u 1.62)
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
tran 0.1u 700u

* working state before the step
meas tran vref_low find v(vref) at=299u
meas tran e2_low find v(xref.xcore.e2) at=299u
meas tran b_low find v(xref.xcore.b) at=299u
meas tran kick_low find v(xref.kick_n) at=299u
echo "state: vref $&vref_low e2 $&e2_low b $&b_low kick_n $&kick_low"
if (vref_low < 0.3) | (vref_low > 0.9) | (e2_low < 0.2) | (b_low < e2_low) | (kick_low < 0.8)
  echo "ERROR: the part is not in the working state before the step"
  quit 1
end

* deviation from the settled values
meas tran vref_high find v(vref) at=499u
meas tran vref_back find v(vref) at=699u
meas tran up_max max v(vref) from=300u to=499u
meas tran up_min min v(vref) from=300u to=499u
meas tran down_max max v(vref) from=500u to=699u
meas tran down_min min v(vref) from=500u to=699u
let up_over = abs(up_max - vref_high)
let up_under = abs(up_min - vref_high)
let down_over = abs(down_max - vref_back)
let down_under = abs(down_min - vref_back)
* larger of two values, (x + y + |x - y|) / 2
let up_dev = (up_over + up_under + abs(up_over - up_under)) / 2
let down_dev = (down_over + down_under + abs(down_over - down_under)) / 2
let step_dev_mv = (up_dev + down_dev + abs(up_dev - down_dev)) / 2 * 1000
let line_mv = (vref_high - vref_low) * 1000
echo "step_dev_mv = $&step_dev_mv"
echo "line_reg_mv = $&line_mv"
.endc
.end
