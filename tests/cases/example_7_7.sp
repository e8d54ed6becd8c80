Example 7-7 source-coupled pair, level-1 transistors

* pair device, Kn = KP W/L = 50u x 10 = 0.5 mA/V2
.model pairn nmos level=1 kp=50u vto=1 lambda=0 gamma=0

* one pair with its drain resistors and tail
.subckt pair g1 g2 d1 d2 vdd vss
m1 d1 g1 cs vss pairn w=10u l=1u
m2 d2 g2 cs vss pairn w=10u l=1u
rd1 vdd d1 15k
rd2 vdd d2 15k
iss cs vss dc 0.5m
ro cs vss 150k
.ends

* supplies
* The example gives no supplies. VSS sits at the common-source level (VGS = 2 V below the
* 0 V inputs), so RO carries no DC current and the pair gets exactly ISS. VDD = 5 V puts the
* drains at 1.25 V, which keeps both devices saturated.
vdd vdd 0 dc 5
vss vss 0 dc -2

* differential drive, v(g1) - v(g2) = 1 V ac
vdm dm 0 dc 0 ac 1
edp gdp 0 dm 0 0.5
edn gdn 0 dm 0 -0.5
xdm gdp gdn dd1 dd2 vdd vss pair

* common-mode drive, 1 V ac on both gates
vcm gcm 0 dc 0 ac 1
xcm gcm gcm cd1 cd2 vdd vss pair

.control
op
ac lin 1 1 1
let ad_se = real(v(dd1))
let acm = real(v(cd1))
let cmrr_db = 20*log10(abs(ad_se/acm))
echo "ad_se = $&ad_se"
echo "acm = $&acm"
echo "cmrr_db = $&cmrr_db"
.endc

.end
