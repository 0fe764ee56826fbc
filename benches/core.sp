* unaref_core balance point, code 16
* ------------------------------------------------------------------------------
* core.sp  Vref of the core where p meets a, pg ramped slowly
* ------------------------------------------------------------------------------
* pg falls from the high-current side, so the first crossing of p and ax is the
* working point and never the state with both PNPs off. pc follows pg at the
* distance that the bias cell keeps at tt. ax equals a, since MSA carries no
* DC current, and both are ports, which the extracted core keeps.

.param pg_start = {vdd - 1.3}
.param pg_stop  = {vdd - 0.5}
.param cascode  = 0.25

vsup   supply 0      dc {vdd}
rsup   supply vdd    1
vpg    pgsrc  0      pwl(0 {pg_start} 100u {pg_start} 4.1m {pg_stop})
rpg    pgsrc  pg     10k
vpc    pcsrc  0      pwl(0 {pg_start - cascode} 100u {pg_start - cascode} 4.1m {pg_stop - cascode})
rpc    pcsrc  pc     10k

* selects: code 16 high, every other low
vhigh  selhigh 0     dc {vdd}
vlow   sellow  0     dc 0
rsel0  sellow  sel0   1k
rsel1  sellow  sel1   1k
rsel2  sellow  sel2   1k
rsel3  sellow  sel3   1k
rsel4  sellow  sel4   1k
rsel5  sellow  sel5   1k
rsel6  sellow  sel6   1k
rsel7  sellow  sel7   1k
rsel8  sellow  sel8   1k
rsel9  sellow  sel9   1k
rsel10 sellow  sel10  1k
rsel11 sellow  sel11  1k
rsel12 sellow  sel12  1k
rsel13 sellow  sel13  1k
rsel14 sellow  sel14  1k
rsel15 sellow  sel15  1k
rsel16 selhigh sel16  1k
rsel17 sellow  sel17  1k
rsel18 sellow  sel18  1k
rsel19 sellow  sel19  1k
rsel20 sellow  sel20  1k
rsel21 sellow  sel21  1k
rsel22 sellow  sel22  1k
rsel23 sellow  sel23  1k
rsel24 sellow  sel24  1k
rsel25 sellow  sel25  1k
rsel26 sellow  sel26  1k
rsel27 sellow  sel27  1k
rsel28 sellow  sel28  1k
rsel29 sellow  sel29  1k
rsel30 sellow  sel30  1k
rsel31 sellow  sel31  1k

xdut   vdd 0 pg pc vref ax p
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+      unaref_core

* amplifier inputs and the reference load
cax    ax   0 20f
cp     p    0 20f
cload  vref 0 1p

.control
set num_threads=1
tran 1u 4.1m
let gap = v(p) - v(ax)
meas tran t_balance when gap=0 fall=1 from=100u
meas tran vref_balance find v(vref) at=t_balance
meas tran pg_balance find v(pg) at=t_balance
let vref_balance_mv = vref_balance * 1000
let pg_balance_v = pg_balance
echo "vref_balance_mv = $&vref_balance_mv"
echo "pg_balance_v = $&pg_balance_v"
.endc
.end
