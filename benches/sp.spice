* sp: S-parameters of sugarmatch from 0.1 to 10 GHz
.include ../spice/sugarmatch.spice

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* high gain
Vlg lowgain_source 0 0
Rlg lowgain_source lowgain 1k

Xdut rfin rfout en lowgain vdd 0 sugarmatch

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* bias point and headroom, from nets that the layout labels
op
let idd_ma = -1000*i(vdd)
let vdd_minus_vg = v(vdd) - v(xdut.xcore.vg)
let vcas = v(xdut.xcore.vcas)
echo "idd_ma = $&idd_ma"
echo "vdd_minus_vg = $&vdd_minus_vg"
echo "vcas = $&vcas"

* 10 MHz steps, so 2.4 GHz is a grid point
sp lin 991 0.1e9 10e9
let s11 = db(S_1_1)
let s21 = db(S_2_1)
let s12 = db(S_1_2)
let s22 = db(S_2_2)
let zin = 50*(1 + S_1_1)/(1 - S_1_1)
let rezin = real(zin)
let imzin = imag(zin)
meas sp s11_db find s11 at=2.4e9
meas sp s21_db find s21 at=2.4e9
meas sp s12_db find s12 at=2.4e9
meas sp s22_db find s22 at=2.4e9
meas sp rezin_ohm find rezin at=2.4e9
meas sp imzin_ohm find imzin at=2.4e9

* band edges and centre
meas sp s11_2400_db find s11 at=2.40e9
meas sp s11_2440_db find s11 at=2.44e9
meas sp s11_2480_db find s11 at=2.48e9
meas sp s21_2400_db find s21 at=2.40e9
meas sp s21_2440_db find s21 at=2.44e9
meas sp s21_2480_db find s21 at=2.48e9

* Find the S11 minimum and S21 peak between 2 and 3 GHz by vector
* operations, because meas sp with when crashes ngspice 45.
let f_ghz = real(frequency)/1e9
let near = (f_ghz ge 2)*(f_ghz le 3)
let s11_near = s11*near + 100*(1 - near)
let s21_near = s21*near - 100*(1 - near)
let s11_min_ghz = vecmax(f_ghz*(s11_near le vecmin(s11_near)))
let s21_peak_ghz = vecmax(f_ghz*(s21_near ge vecmax(s21_near)))
echo "s11_min_ghz = $&s11_min_ghz"
echo "s21_peak_ghz = $&s21_peak_ghz"

* the post step reads this file for K and Delta
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
