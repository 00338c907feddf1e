* Operating-point start for the bias cell
* Newton from zero fails on the cell's diode stacks, and ngspice then falls back to a transient
* operating point, so each block bench starts it near its levels.
.nodeset v(iref)=0.45 v(xbias.ref_g)=0.19 v(xbias.ptat_c)=0.29 v(xbias.ptat_s)=0.07
.nodeset v(xbias.const_c)=0.2 v(xbias.det_m1)=0.045 v(xbias.det_m2)=0.017
.nodeset v(xbias.ptat_d)={vdd-0.58} v(xbias.const_d)={vdd-0.58} v(xbias.th_m)={vdd-0.06}
