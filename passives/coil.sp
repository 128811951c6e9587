* Lumped coil

* Series loss rises from a tenth at DC to its full value above about 3 GHz (rac bypassed by lac
* below that), then stays fixed, so Q is 15 at 28 GHz and rises in proportion to frequency.
.subckt coil a b l=100p q=15
.param rtot = {2*3.14159265*28e9*l/q}
.param rac = {0.9*rtot*(1+(3/28)**2)}
rdc a p {rtot/10}
rac p m {rac}
lac p m {rac/(2*3.14159265*3e9)}
ls m b {l}
.ends coil
