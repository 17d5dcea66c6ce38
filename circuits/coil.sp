.subckt coil a b
* The PDK has no inductor model, so the coil is a plain R, L, C pi model.
* Series R gives Q = 10 at 3.2 GHz and scales with coil_scale to hold that Q.
* SERIES BRANCH
Ls a mid {1.0n*coil_scale}
Rs mid b {2.0106*coil_scale}   $ 2*pi*3.2G*1.0n/10

* SHUNT TO SUBSTRATE
Ca a 0 25f   $ estimate for a 1 nH top-metal spiral, half its winding capacitance per end
Cb b 0 25f
.ends coil
