unaref main run: Vref against temperature and trim code
* ------------------------------------------------------------------------------
* main.sp  Whole circuit at tt, 1.8 V
* ------------------------------------------------------------------------------
* make run prepends the kit library and the netlists.
.options itl1=400 itl2=400

vlevel level  0     dc 1.8
bsup   supply 0     v = v(level) * min(1, max(0, (time - 1u) / 10u))
rsup   supply vdd   1
vpd    pdsrc  0     dc 0
rpd    pdsrc  pd    1k
vt0    t0src  0     dc 0
rt0    t0src  trim0 1k
vt1    t1src  0     dc 0
rt1    t1src  trim1 1k
vt2    t2src  0     dc 0
rt2    t2src  trim2 1k
vt3    t3src  0     dc 0
rt3    t3src  trim3 1k
vt4    t4src  0     dc 1.8
rt4    t4src  trim4 1k
xref   vdd 0 vref pd trim0 trim1 trim2 trim3 trim4 unaref
cload  vref 0 1p

.control
set num_threads=1
* Every point is a real start, a 10 us supply ramp and 60 us of settling,
* because Newton from a guess can land on a false solution of the
* behavioural res_xhigh_po with the R1 string below ground.
option temp=27

* every code at 27 C
set code_list = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
foreach code $code_list
  let trial = $code
  let bit0 = floor(trial / 1) - 2 * floor(trial / 2)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit3 = floor(trial / 8) - 2 * floor(trial / 16)
  let bit4 = floor(trial / 16) - 2 * floor(trial / 32)
  let level0 = 1.8 * bit0
  let level1 = 1.8 * bit1
  let level2 = 1.8 * bit2
  let level3 = 1.8 * bit3
  let level4 = 1.8 * bit4
  alter vt0 dc=$&level0
  alter vt1 dc=$&level1
  alter vt2 dc=$&level2
  alter vt3 dc=$&level3
  alter vt4 dc=$&level4
  tran 0.25u 70u uic
  let vnow = v(vref)[length(v(vref)) - 1]
  echo "code_vref $code $&vnow"
end

* code 16 against temperature
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=1.8
foreach tval -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$tval
  tran 0.25u 70u uic
  let vnow = v(vref)[length(v(vref)) - 1]
  echo "temp_vref $tval $&vnow"
end
.endc
.end
