* Operating-point start for the baseband and the comparator behind it

* baseband near its rest levels
.nodeset v(xbb.o1p)={vdd-0.15} v(xbb.o1n)={vdd-0.14} v(xbb.tail)={vdd-0.43} v(xbb.tail2)={vdd-0.41}
.nodeset v(xbb.taild)=0.09 v(xbb.tailm)=0.09 v(xbb.tail2m)=0.09 v(xbb.thm)=0.05
.nodeset v(xbb.thn1)=0.19 v(xbb.thn2)=0.13 v(xbb.thn3)=0.09 v(xbb.thn4)=0.05 v(xbb.thn5)=0.025

* comparator in reset with rx low
.nodeset v(xcmp.ck1)=0 v(xcmp.ck2)={vdd} v(xcmp.ev)=0 v(xcmp.ptail)={vdd}
.nodeset v(xcmp.op)=0 v(xcmp.on)=0 v(xcmp.pi1)=0 v(xcmp.pi2)=0 v(xcmp.di1)={vdd} v(xcmp.di2)={vdd}
.nodeset v(xcmp.opb)={vdd} v(xcmp.onb)={vdd} v(xcmp.stop1)=0 v(xcmp.stop2)=0 v(xcmp.tsrc)=0
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp.rxb)={vdd} v(rx)=0 v(xcmp.qdm)=0
