* inner nodes of the amplifier at its operating point, for the benches that start from op; each
* bench sets its own outputs, summing nodes and o1
* without these, gmin and source stepping both fail and ngspice falls back to a transient operating
* point, which it repeats for every later analysis. The values are the loop bench's operating point
* at tt_3v3_27c, rounded to 10 mV and written from vdd where the node follows avdd; from them
* newton's iterations converged at every corner, crossing and mismatch sample that was run.

* between the blocks
.nodeset v(xamp.vbn)=0.92 v(xamp.vbp)={vdd-0.94}
+ v(xamp.vclamp)=1.20 v(xamp.vcn)=2.20 v(xamp.vcp)={vdd-1.50} v(xamp.xn)={vdd-0.38}
+ v(xamp.xp)={vdd-0.38}

* bias cell
.nodeset v(xamp.xbias.kick)=0.00 v(xamp.xbias.n25)=0.00 v(xamp.xbias.n35)={vdd-0.94}
+ v(xamp.xbias.n43)=0.00 v(xamp.xbias.n44)=0.00 v(xamp.xbias.n6)={vdd-0.94}
+ v(xamp.xbias.nd)={vdd-0.13} v(xamp.xbias.ng)=0.76 v(xamp.xbias.nh)=0.00 v(xamp.xbias.nr)=0.09
+ v(xamp.xbias.nt)=1.79 v(xamp.xbias.nv)=0.79 v(xamp.xbias.oka)={vdd} v(xamp.xbias.okb)=0.00
+ v(xamp.xbias.okn)=0.00 v(xamp.xbias.pc)={vdd-2.32} v(xamp.xbias.x)=0.09 v(xamp.xbias.xb)={vdd}
+ v(xamp.xbias.y)={vdd-0.06} v(xamp.xbias.z)={vdd-0.01}

* first stage
.nodeset v(xamp.xstage1.cdum)={vdd-0.94} v(xamp.xstage1.csum)={vdd-0.94} v(xamp.xstage1.dn)=1.09
+ v(xamp.xstage1.dp)=1.09 v(xamp.xstage1.n18)=0.57 v(xamp.xstage1.s1a)=0.58 v(xamp.xstage1.s1b)=0.58
+ v(xamp.xstage1.s2a)=0.58 v(xamp.xstage1.s2b)=0.58 v(xamp.xstage1.sn)=1.50 v(xamp.xstage1.sp)=1.50
+ v(xamp.xstage1.tail)=0.57 v(xamp.xstage1.vtail)=0.92

* second stage
.nodeset v(xamp.xstage2.ra)={vdd-1.02} v(xamp.xstage2.rg)={vdd-2.59} v(xamp.xstage2.zn)={vdd-1.03}
+ v(xamp.xstage2.zp)={vdd-1.03}

* trim dac
.nodeset v(xamp.xtrim.cell0)={vdd-0.96} v(xamp.xtrim.cell1)={vdd-0.98}
+ v(xamp.xtrim.cell2)={vdd-1.01} v(xamp.xtrim.cell_shift)={vdd-0.95} v(xamp.xtrim.drive)=1.03
+ v(xamp.xtrim.unary0)={vdd-1.04} v(xamp.xtrim.unary1)={vdd-1.04} v(xamp.xtrim.unary2)={vdd-1.04}
+ v(xamp.xtrim.unary3)={vdd-1.04} v(xamp.xtrim.unary4)={vdd-1.04} v(xamp.xtrim.unary5)={vdd-1.04}
+ v(xamp.xtrim.unary6)={vdd-1.04}
+ v(xamp.xtrim.dref)=2.25 v(xamp.xtrim.mirror)=0.73 v(xamp.xtrim.nbias)=1.21
+ v(xamp.xtrim.pbias)={vdd-0.80} v(xamp.xtrim.sense)=0.30 v(xamp.xtrim.tail)=1.68
+ v(xamp.xtrim.tap2)=0.90 v(xamp.xtrim.tap3)=0.60 v(xamp.xtrim.vref)=0.30
