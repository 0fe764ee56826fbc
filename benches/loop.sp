unaref error-amplifier loop gain, broken at pg
* ------------------------------------------------------------------------------
* loop.sp  Tian probe between the amplifier output and pg
* ------------------------------------------------------------------------------
* The blocks are wired as in unaref, except that the amplifier drives pga and
* a zero-volt probe joins pga to pg. Two AC runs (voltage, then current
* injection) give the return ratio with both sides loaded.
.include build/spice/unaref_top.spice
.include benches/common_pins.spice

vsup   supply 0 dc {vdd}
xcore  vdd 0 pg pc vref ax p
+      sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8  sel9  sel10 sel11
+      sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+      sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 unaref_core
xamp   vdd 0 p ax pga pc pt pd kick_n nb unaref_amp
xbias  vdd 0 pg pc pt pd nb unaref_bias
xstart vdd 0 pg pc ax pd kick_n nb unaref_start
xdec   trim0 trim1 trim2 trim3 trim4 pd
+      sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8  sel9  sel10 sel11
+      sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+      sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 vdd 0 unaref_trimdec
cw_pg  pg  0 40f
cw_pc  pc  0 30f
cw_pt  pt  0 20f
cw_ax  ax  0 15f
cw_p   p   0 15f
cw_pd  pd  0 10f
cw_kn  kick_n 0 10f
cload  vref 0 1p

* Newton's first guess for the operating point at the full supply: node b,
* the taps and e2 near their working voltages. From zero it can land on a
* false solution of res_xhigh_po with the taps below ground (design note 41),
* and the state check below stops such a run.
.nodeset v(vref)=0.600 v(p)=0.560 v(ax)=0.560 v(xcore.b)=0.500 v(xcore.e2)=0.420
+ v(xcore.t1)=0.497 v(xcore.t2)=0.495 v(xcore.t3)=0.492 v(xcore.t4)=0.490 v(xcore.t5)=0.487 v(xcore.t6)=0.485
+ v(xcore.t7)=0.482 v(xcore.t8)=0.479 v(xcore.t9)=0.477 v(xcore.t10)=0.474 v(xcore.t11)=0.472 v(xcore.t12)=0.469
+ v(xcore.t13)=0.466 v(xcore.t14)=0.464 v(xcore.t15)=0.461 v(xcore.t16)=0.459 v(xcore.t17)=0.456 v(xcore.t18)=0.454
+ v(xcore.t19)=0.451 v(xcore.t20)=0.448 v(xcore.t21)=0.446 v(xcore.t22)=0.443 v(xcore.t23)=0.441 v(xcore.t24)=0.438
+ v(xcore.t25)=0.435 v(xcore.t26)=0.433 v(xcore.t27)=0.430 v(xcore.t28)=0.428 v(xcore.t29)=0.425 v(xcore.t30)=0.423
+ v(xcore.t31)=0.420
+ v(xstart.rr)=0 v(xstart.rr_1)=0 v(xstart.rr_2)=0 v(xstart.rr_3)=0
+ v(xstart.rb)=0 v(xstart.rb_1)=0 v(xstart.rb_2)=0 v(xstart.rb_3)=0 v(xstart.rb_4)=0
+ v(xstart.rb_5)=0 v(xstart.rb_6)=0 v(xstart.rb_7)=0
+ v(xamp.rl1_1)={vdd-0.05} v(xamp.rl1_2)={vdd-0.10} v(xamp.rl1)={vdd-0.15}
+ v(xamp.rl2_1)={vdd-0.05} v(xamp.rl2_2)={vdd-0.10} v(xamp.rl2)={vdd-0.15}

vprobe pg pga dc 0 ac 1
iinj   0  pga dc 0 ac 0


.control
set num_threads=1
* Operating points come from a 10 us supply ramp and 190 us of settling, the
* way the part starts. Newton from a guess can land on a false solution of
* the behavioural res_xhigh_po with the R1 string below ground. The op ends
* on the transient's last state, so its step is kept at 100 ns: at 0.5 us the
* gain moved by 0.7 dB and the unity-gain frequency by 20 %, and the length
* made no difference from 200 to 500 us.
optran 0 0 0 100n 200u 10u
op
print v(pg) v(vref) v(p) v(ax) v(xamp.x1) v(pc)

* working state
* A point outside the working state is a false solution of the behavioural
* res_xhigh_po (at ff_hot on commit 04eece0, e2 at -0.82 V and Vref at
* 1.62 V; design note 91). It is sought once more at a 50 ns step, and a
* second one stops the run with an error, so that no figure is judged from it.
let vref_v = v(vref)
let e2_v = v(xcore.e2)
let b_v = v(xcore.b)
let kick_v = v(kick_n)
echo "state: vref $&vref_v e2 $&e2_v b $&b_v kick_n $&kick_v"
if (vref_v < 0.3) | (vref_v > 0.9) | (e2_v < 0.2) | (b_v < e2_v) | (kick_v < 0.5 * v(vdd))
  echo "false state of the behavioural resistors: run again at 50 ns"
  optran 0 0 0 50n 200u 10u
  op
  let vref_v = v(vref)
  let e2_v = v(xcore.e2)
  let b_v = v(xcore.b)
  let kick_v = v(kick_n)
  echo "state: vref $&vref_v e2 $&e2_v b $&b_v kick_n $&kick_v"
  if (vref_v < 0.3) | (vref_v > 0.9) | (e2_v < 0.2) | (b_v < e2_v) | (kick_v < 0.5 * v(vdd))
    echo "ERROR: operating point is not the working state"
    quit 1
  end
end

* return ratio
ac dec 40 1 100meg
let node_v = v(pga)
* the first sweep's plot by name, since a second op numbers the plots anew
set first_ac = $curplot
alter @vprobe[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1 100meg
let probe_i = -i(vprobe)
let gain = -({$first_ac}.node_v + probe_i) / (1 + {$first_ac}.node_v + probe_i)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0
meas ac phase_at_ugf find phase_deg when gain_db=0
let pm = 180 + phase_at_ugf
echo "pm_deg = $&pm"
let ugf_khz = ugf_hz / 1000
echo "ugf_khz = $&ugf_khz"
.endc
.end
