pnp vbe against temperature
* ------------------------------------------------------------------------------
* pnp.sp  Vbe against temperature at both core densities
* ------------------------------------------------------------------------------

* Emitter currents
Vss  vss  0    0
I1   vss  e1   DC 0.5u
I2   vss  e2   DC 62.5n

* Q1 and one unit of Q2
X1   vss  vss  e1  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
X2   vss  vss  e2  sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1

.control
set num_threads=1
set wr_singlescale
set appendwrite

* Temperature sweep
dc temp -40 125 5
let vbe_q1 = v(e1)
let vbe_q2 = v(e2)
echo "# temp_c vbe_q1_v vbe_q2_v" > pnp_vbe.txt
wrdata pnp_vbe.txt vbe_q1 vbe_q2

* Figures at 27 C
* 27 C is off the 5 C grid, so a separate operating point is taken there.
option temp=27
op
let vbe_q1_27c_mv = 1000 * v(e1)
let vbe_q2_27c_mv = 1000 * v(e2)
echo "vbe_q1_27c_mv = $&vbe_q1_27c_mv"
echo "vbe_q2_27c_mv = $&vbe_q2_27c_mv"
.endc

.end
