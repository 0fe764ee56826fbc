* ------------------------------------------------------------------------------
* nodeset.spice  Starting point for operating points of xref
* ------------------------------------------------------------------------------
* The behavioural res_xhigh_po can pull Newton into a false solution with
* volts of the wrong sign on the R1 string. Every bench starts from the
* working point, start-up released.
.nodeset v(vref)=0.6 v(xref.pg)=0.84 v(xref.pc)=0.59 v(xref.ax)=0.66 v(xref.p)=0.66
+ v(xref.xcore.a)=0.66 v(xref.xcore.b)=0.67 v(xref.xcore.e2)=0.61 v(xref.pt)=1.41
+ v(xref.nb)=0.69 v(xref.xstart.s)=0 v(xref.kick_n)=1.8 v(xref.xstart.cx)=1.35
+ v(xref.xstart.rr)=1.04 v(xref.xamp.x1)=0.5 v(xref.xamp.d1)=0.5 v(xref.xamp.tail)=1.03
+ v(xref.xamp.md)=1.29 v(xref.xcore.ma)=1.29 v(xref.xcore.mb)=1.29 v(xref.xcore.mo)=1.29
+ v(xref.xcore.t16)=0.66 v(xref.xcore.t31)=0.64
