unaref supply current, power-down and restart
* ------------------------------------------------------------------------------
* supply.sp  Running, power-down and release, from one transient
* ------------------------------------------------------------------------------
* Ramp from 1 us, settled current from 300 to 400 us, pd high from 400 to 500 us,
* then restart until 900 us.
.include build/spice/unaref_top.spice

vsup   supply 0 pwl(0 1m 1u 1m 11u {vdd})
rsup   supply vdd   1
vpd    pdsrc  0     pwl(0 0 400u 0 400.01u {vdd} 500u {vdd} 500.01u 0)
rpd    pdsrc  pd    1k
vt0    t0src  0     dc 0
rt0    t0src  trim0 1k
vt1    t1src  0     dc 0
rt1    t1src  trim1 1k
vt2    t2src  0     dc 0
rt2    t2src  trim2 1k
vt3    t3src  0     dc 0
rt3    t3src  trim3 1k
rt4    supply trim4 1k
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
save v(vref) i(vsup) v(xref.xstart.s) v(xref.kick_n) v(xref.pc)
tran 0.2u 900u
meas tran supply_avg avg i(vsup) from=300u to=400u
meas tran pd_avg avg i(vsup) from=450u to=500u
let idd_ua = -supply_avg * 1e6
let idd_pd_ua = -pd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
wrdata supply_vref.txt v(vref)

* start-up state at the end
let last = length(v(vref)) - 1
let restart_mv = v(vref)[last] * 1000
let s_end_v = v(xref.xstart.s)[last]
let kick_n_end_v = v(xref.kick_n)[last]
let pc_end_v = v(xref.pc)[last]
echo "vref_restart_mv = $&restart_mv"
echo "s_end_v = $&s_end_v"
echo "kick_n_end_v = $&kick_n_end_v"
echo "pc_end_v = $&pc_end_v"
.endc
.end
