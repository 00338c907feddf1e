* Operating-point start for the bias cell
* Newton from zero fails on the cell's diode stacks, and ngspice then falls back to a transient
* operating point, so each block bench starts it near its levels.
.nodeset v(iref)=0.66 v(xbias.ref_g)=0.43 v(xbias.const_c)=0.43 v(xbias.det_c)=0.39
.nodeset v(xbias.det_m1)=0.09 v(xbias.det_m2)=0.04 v(xbias.wid_g)=0.21 v(xbias.wid_m)=0.027
.nodeset v(xbias.ptat_c)=0.27 v(xbias.ptat_s)=0.07
.nodeset v(xbias.ptat_d)={vdd-0.58} v(xbias.const_d)={vdd-0.57} v(xbias.th_m)={vdd-0.06}
