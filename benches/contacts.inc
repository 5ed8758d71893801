* electrode loads of the contacts that a bench does not drive itself
* Each contact has its own 1 kohm access resistance and 10 kohm parallel to
* 100 nF double layer to the one tissue node, which CASE touches.
.subckt electrode contact tissue
Vsense contact access 0
Raccess access double 1k
Rfaradaic double tissue 10k
Cdouble double tissue 100n
.ends electrode

.subckt other_contacts e1 e2 e3 e4 e5 e6 e7 tissue
Xe1 e1 tissue electrode
Xe2 e2 tissue electrode
Xe3 e3 tissue electrode
Xe4 e4 tissue electrode
Xe5 e5 tissue electrode
Xe6 e6 tissue electrode
Xe7 e7 tissue electrode
.ends other_contacts
