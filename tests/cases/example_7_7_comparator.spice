* Example 7-7 pair wrapped as a comparator, for the gain and CMRR bench tests

* Level-1 pair of Example 7-7 (Kn = 0.5 mA/V2, VT = 1 V, no channel-length or body effect),
* RD = 15 kohm, ISS = 0.5 mA with RO = 150 kohm across it.
.model pairn nmos level=1 kp=50u vto=1 lambda=0 gamma=0

* The pair keeps the example's own supplies, 5 V above and 2 V below a 1.2 V input level.
* The output is the drain of the inn device, shifted so that the balanced drain (2.45 V) sits at vdd/2.
.subckt comparator vdd vss inp inn ibias out
rbias ibias vss 1meg
vtop top vss dc 6.2
vbottom bottom vss dc -0.8
m1 d1 inp cs bottom pairn w=10u l=1u
m2 d2 inn cs bottom pairn w=10u l=1u
rd1 top d1 15k
rd2 top d2 15k
iss cs bottom dc 0.5m
ro cs bottom 150k
bout out vss v = v(d2) - 2.45 + v(vdd) / 2
.ends comparator
