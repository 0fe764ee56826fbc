* ------------------------------------------------------------------------------
* common_pins.spice  Power-down low and trim code 16 for xref
* ------------------------------------------------------------------------------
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
rt4    supply trim4 1k
