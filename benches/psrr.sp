unaref supply rejection at 1 kHz
* ------------------------------------------------------------------------------
* psrr.sp  Supply rejection with a 1 pF load
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

* vramp holds the supply at 1 mV for 20 us and ramps it up in 10 us, so the
* operating point is taken at 1 mV: one at the full supply can be a false
* solution of the behavioural res_xhigh_po that the start does not leave.
* vrip adds 10 mV of 1 kHz ripple from 320 us.
vsup   supply ramp   dc {vdd}
vramp  ramp   ripple pwl(0 {0.001-vdd} 20u {0.001-vdd} 30u 0)
vrip   ripple 0      sin(0 0.01 1k 320u)
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
* rejection at 1 kHz in the time domain
* The figure comes from a real start and a transient, because the AC
* solution at -40 C reads up to 30 dB below it at ss (design note 29).
tran 0.5u 2320u
meas tran vref_start find v(vref) at=319u
meas tran e2_start find v(xref.xcore.e2) at=319u
meas tran b_start find v(xref.xcore.b) at=319u
meas tran kick_start find v(xref.kick_n) at=319u
echo "state: vref $&vref_start e2 $&e2_start b $&b_start kick_n $&kick_start"
if (vref_start < 0.3) | (vref_start > 0.9) | (e2_start < 0.2) | (b_start < e2_start) | (kick_start < 0.8)
  echo "ERROR: the part is not in the working state before the ripple"
  quit 1
end
meas tran ripple_max max v(vref) from=1320u to=2320u
meas tran ripple_min min v(vref) from=1320u to=2320u
let psrr_db = -20 * log10((ripple_max - ripple_min) / 2 / 0.01)
echo "psrr_db = $&psrr_db"
.endc
.end
