unaref output noise at code 16
* ------------------------------------------------------------------------------
* noise.sp  Output noise of vref, 0.1 Hz to 100 kHz, 1 pF load
* ------------------------------------------------------------------------------
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

vsup   supply 0 dc {vdd} ac 1
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

* Newton's first guess for the operating point, as in psrr_ac.sp.
.nodeset v(vref)=0.600 v(xref.p)=0.560 v(xref.ax)=0.560 v(xref.xcore.b)=0.500 v(xref.xcore.e2)=0.420
+ v(xref.xcore.t1)=0.497 v(xref.xcore.t2)=0.495 v(xref.xcore.t3)=0.492 v(xref.xcore.t4)=0.490 v(xref.xcore.t5)=0.487 v(xref.xcore.t6)=0.485
+ v(xref.xcore.t7)=0.482 v(xref.xcore.t8)=0.479 v(xref.xcore.t9)=0.477 v(xref.xcore.t10)=0.474 v(xref.xcore.t11)=0.472 v(xref.xcore.t12)=0.469
+ v(xref.xcore.t13)=0.466 v(xref.xcore.t14)=0.464 v(xref.xcore.t15)=0.461 v(xref.xcore.t16)=0.459 v(xref.xcore.t17)=0.456 v(xref.xcore.t18)=0.454
+ v(xref.xcore.t19)=0.451 v(xref.xcore.t20)=0.448 v(xref.xcore.t21)=0.446 v(xref.xcore.t22)=0.443 v(xref.xcore.t23)=0.441 v(xref.xcore.t24)=0.438
+ v(xref.xcore.t25)=0.435 v(xref.xcore.t26)=0.433 v(xref.xcore.t27)=0.430 v(xref.xcore.t28)=0.428 v(xref.xcore.t29)=0.425 v(xref.xcore.t30)=0.423
+ v(xref.xcore.t31)=0.420

* resistor noise put back
* The body of the kit's res_xhigh_po becomes a noiseless B source in ngspice,
* so only its heads make noise. Each resistor of the core gets its 4kT/R back
* as a current between its ends: a plain resistor of the body value, shorted
* by a 0 V source whose current a CCCS copies across the kit resistor. Body
* values are the extracted lengths at 2000 ohm/sq, scaled to the corner's sheet
* resistance. At code 16 the tap t16 splits R1 into R1hi and R1lo.
.param sheet = {sw_sky130_fd_pr__res_xhigh_po_rs / 2000}
.param r3_body   = {525.99k * sheet}
.param r2_body   = {1078.18k * sheet}
.param r1hi_body = {18.365k * sheet}
.param r1lo_body = {105.49k * sheet}
rnr3   nr3   0 {r3_body}
vnr3   nr3   0 dc 0
fnr3   vref  0 vnr3 1
rnr2a  nr2a  0 {r2_body}
vnr2a  nr2a  0 dc 0
fnr2a  xref.xcore.a 0 vnr2a 1
rnr2b  nr2b  0 {r2_body}
vnr2b  nr2b  0 dc 0
fnr2b  xref.xcore.b 0 vnr2b 1
rnr1hi nr1hi 0 {r1hi_body}
vnr1hi nr1hi 0 dc 0
fnr1hi xref.xcore.b xref.xcore.t16 vnr1hi 1
rnr1lo nr1lo 0 {r1lo_body}
vnr1lo nr1lo 0 dc 0
fnr1lo xref.xcore.t16 xref.xcore.e2 vnr1lo 1

* one kit resistor the size of R3 across a 0 V source, alone
* Its noise current is read through a CCVS. A kit resistor with a free end
* sends optran to a false state of the core (design note 58).
xrcheck rcheck 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=735.4
vrcheck rcheck 0 dc 0
hrcheck icheck 0 vrcheck 1

.control
set num_threads=1
* KLU breaks .noise, so the sparse solver is named.
option sparse
* Operating points come from a 10 us supply ramp and 490 us of settling, the
* way the part starts. Newton from a guess can land on a false solution of
* the behavioural res_xhigh_po with the R1 string below ground.
optran 0 0 0 100n 500u 10u
op

* working state
* A point outside the working state stops the run with an error, so that no
* figure is judged from it.
let vref_v = v(vref)
let e2_v = v(xref.xcore.e2)
let b_v = v(xref.xcore.b)
let kick_v = v(xref.kick_n)
echo "state: vref $&vref_v e2 $&e2_v b $&b_v kick_n $&kick_v"
if (vref_v < 0.3) | (vref_v > 0.9) | (e2_v < 0.2) | (b_v < e2_v) | (kick_v < 0.5 * v(vdd))
  echo "ERROR: operating point is not the working state"
  quit 1
end

* spectrum, 20 points a decade, so 10 Hz is point 40, 1 kHz point 80 and
* 100 kHz point 120
* ngspice leaves the integrated noise as the current plot, so the spectrum is
* taken from the plot before it.
noise v(vref) vsup dec 20 0.1 100k 1
setplot previous
let temp_k = @rnr3[temp] + 273.15
let freq = real(frequency)
if (length(freq) <> 121) | (abs(freq[80] - 1k) > 1) | (abs(freq[40] - 10) > 0.01)
  echo "ERROR: noise sweep is not on the expected grid"
  quit 1
end
let density = real(onoise_spectrum)
let power = density * density
let noise_1k_nv = density[80] * 1e9
let r3_1k_nv = real(onoise_rnr3[80]) * 1e9
let r3_share_pct = 100 * (r3_1k_nv / noise_1k_nv)^2
let r3_4ktr_nv = sqrt(4 * 1.380649e-23 * temp_k * @rnr3[resistance]) * 1e9
let r2_1k_nv = sqrt(real(onoise_rnr2a[80])^2 + real(onoise_rnr2b[80])^2) * 1e9
let r1_1k_nv = sqrt(real(onoise_rnr1hi[80])^2 + real(onoise_rnr1lo[80])^2) * 1e9

* integrated noise, trapezoids on the power density
let low_band = 0.5 * (power[0,39] + power[1,40]) * (freq[1,40] - freq[0,39])
let high_band = 0.5 * (power[40,119] + power[41,120]) * (freq[41,120] - freq[40,119])
let noise_01_10_uv = sqrt(mean(low_band) * length(low_band)) * 1e6
let noise_10_100k_uv = sqrt(mean(high_band) * length(high_band)) * 1e6
wrdata noise_spectrum.txt onoise_spectrum
echo "noise_1k_nv = $&noise_1k_nv"
echo "noise_01_10_uv = $&noise_01_10_uv"
echo "noise_10_100k_uv = $&noise_10_100k_uv"
echo "r3_1k_nv = $&r3_1k_nv"
echo "r3_4ktr_nv = $&r3_4ktr_nv"
echo "r3_share_pct = $&r3_share_pct"
echo "r2_1k_nv = $&r2_1k_nv"
echo "r1_1k_nv = $&r1_1k_nv"

* the kit's resistor alone, as a current noise against 4kT/R
let r3_4ktr_pa = sqrt(4 * 1.380649e-23 * temp_k / @rnr3[resistance]) * 1e12
let noise_temp_c = temp_k - 273.15
echo "r3_4ktr_pa = $&r3_4ktr_pa"
echo "noise_temp_c = $&noise_temp_c"
noise v(icheck) vsup dec 1 1k 10k
setplot previous
let kit_r3_pa = real(onoise_spectrum[0]) * 1e12
echo "kit_r3_pa = $&kit_r3_pa"
.endc
.end
