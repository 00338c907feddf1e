* 50 ohm source and off-chip L-match
.subckt rfsource env rf pdbm=-40 acmag=0 freq=868e6
.param emf={sqrt(8*50*1e-3*pow(10, pdbm/10))}

* source EMF, gated by the envelope
bemf emf 0 v={emf}*v(env)*sin(2*pi*{freq}*time)
vsmall emf emf_ac dc 0 ac {acmag}
rsource emf_ac n1 50

* series DC block and inductor of Q 15 at 868 MHz
cblock n1 n2 2p
lmatch n2 n3 118n
rloss n3 rf 42.9

* bond pad and ESD estimate
cpad rf 0 150f
.ends rfsource
