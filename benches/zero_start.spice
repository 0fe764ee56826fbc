* ------------------------------------------------------------------------------
* zero_start.spice  Resistor-string joints held at zero for the start
* ------------------------------------------------------------------------------
* Every start begins with the supply at 1 mV, where each node of the part sits
* within a millivolt of ground. Newton can still solve that operating point
* with a string of res_xhigh_po segments at hundreds of volts, a false solution
* of the kit's behavioural body (design note 41), so the joints are held at
* zero while the operating point is found and released for the transient.

.ic v(vref)=0 v(xref.p)=0 v(xref.ax)=0 v(xref.xcore.b)=0 v(xref.xcore.e2)=0
+ v(xref.xcore.t1)=0 v(xref.xcore.t2)=0 v(xref.xcore.t3)=0 v(xref.xcore.t4)=0 v(xref.xcore.t5)=0 v(xref.xcore.t6)=0
+ v(xref.xcore.t7)=0 v(xref.xcore.t8)=0 v(xref.xcore.t9)=0 v(xref.xcore.t10)=0 v(xref.xcore.t11)=0 v(xref.xcore.t12)=0
+ v(xref.xcore.t13)=0 v(xref.xcore.t14)=0 v(xref.xcore.t15)=0 v(xref.xcore.t16)=0 v(xref.xcore.t17)=0 v(xref.xcore.t18)=0
+ v(xref.xcore.t19)=0 v(xref.xcore.t20)=0 v(xref.xcore.t21)=0 v(xref.xcore.t22)=0 v(xref.xcore.t23)=0 v(xref.xcore.t24)=0
+ v(xref.xcore.t25)=0 v(xref.xcore.t26)=0 v(xref.xcore.t27)=0 v(xref.xcore.t28)=0 v(xref.xcore.t29)=0 v(xref.xcore.t30)=0
+ v(xref.xcore.t31)=0
+ v(xref.xstart.rr)=0 v(xref.xstart.rr_1)=0 v(xref.xstart.rr_2)=0 v(xref.xstart.rr_3)=0 v(xref.xstart.rb)=0 v(xref.xstart.rb_1)=0 v(xref.xstart.rb_2)=0
+ v(xref.xstart.rb_3)=0 v(xref.xstart.rb_4)=0 v(xref.xstart.rb_5)=0 v(xref.xstart.rb_6)=0 v(xref.xstart.rb_7)=0
+ v(xref.xamp.rl1)=0 v(xref.xamp.rl1_1)=0 v(xref.xamp.rl1_2)=0 v(xref.xamp.rl2)=0 v(xref.xamp.rl2_1)=0 v(xref.xamp.rl2_2)=0
