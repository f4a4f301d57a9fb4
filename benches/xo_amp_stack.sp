* two xo_amp stages stacked on a bench current source, with the PMOS wells forward-biased by bench sources

.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0
istack vdd top2 dc 40u

* upper stage between top2 and mid, lower stage between mid and VSS
x2 in2 out2 top2 mid nw2 vss xo_amp
x1 in1 out1 mid vss nw1 vss xo_amp

* each well sits vwell below its stage's TOP; the sources also read the well current
vw2 top2 nw2 dc 0
vw1 mid nw1 dc 0

* the local rails are held at AC ground as the decoupling capacitors CD will hold them
cd2 top2 0 1u
cd1 mid 0 1u

* gm at the oscillation frequency, input driven through CCG, output shorted through CCD
vex2 ex2 0 dc 0 ac 1
vex1 ex1 0 dc 0 ac 1
ccg2 ex2 in2 1u
ccg1 ex1 in1 1u
ccd2 out2 sh2 1u
ccd1 out1 sh1 1u
vsh2 sh2 0 dc 0
vsh1 sh1 0 dc 0

.control
set noaskquit

* own well
alter vw1 dc = 0
alter vw2 dc = 0
alter istack dc = 30u
op
let stack = v(top2)
echo "stack_30u_own_v = $&stack"
alter istack dc = 40u
op
let stack = v(top2)
let well1 = -1e6*i(vw1)
let well2 = -1e6*i(vw2)
echo "stack_40u_own_v = $&stack"
echo "well_bottom_40u_own_ua = $&well1"
echo "well_upper_40u_own_ua = $&well2"
ac lin 1 39.25meg 39.25meg
let gm1 = -1e3*real(i(vsh1))
let gm2 = -1e3*real(i(vsh2))
echo "gm_bottom_40u_own_ms = $&gm1"
echo "gm_upper_40u_own_ms = $&gm2"

* wells 0.3 V below their TOP
alter vw1 dc = 0.3
alter vw2 dc = 0.3
alter istack dc = 30u
op
let stack = v(top2)
echo "stack_30u_fb300_v = $&stack"
alter istack dc = 40u
op
let stack = v(top2)
let well1 = -1e6*i(vw1)
let well2 = -1e6*i(vw2)
echo "stack_40u_fb300_v = $&stack"
echo "well_bottom_40u_fb300_ua = $&well1"
echo "well_upper_40u_fb300_ua = $&well2"
ac lin 1 39.25meg 39.25meg
let gm1 = -1e3*real(i(vsh1))
let gm2 = -1e3*real(i(vsh2))
echo "gm_bottom_40u_fb300_ms = $&gm1"
echo "gm_upper_40u_fb300_ms = $&gm2"

* wells 0.4 V below their TOP
alter vw1 dc = 0.4
alter vw2 dc = 0.4
alter istack dc = 30u
op
let stack = v(top2)
echo "stack_30u_fb400_v = $&stack"
alter istack dc = 40u
op
let stack = v(top2)
let well1 = -1e6*i(vw1)
let well2 = -1e6*i(vw2)
echo "stack_40u_fb400_v = $&stack"
echo "well_bottom_40u_fb400_ua = $&well1"
echo "well_upper_40u_fb400_ua = $&well2"
ac lin 1 39.25meg 39.25meg
let gm1 = -1e3*real(i(vsh1))
let gm2 = -1e3*real(i(vsh2))
echo "gm_bottom_40u_fb400_ms = $&gm1"
echo "gm_upper_40u_fb400_ms = $&gm2"
.endc

.end
