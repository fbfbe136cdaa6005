inductor_q: tank inductor Q at 2 f0, 3 f0 and 4 f0
* ----------------------------------------------------------------------------
* inductor_q.sp  tank inductor Q at 610, 915 and 1220 MHz
* ----------------------------------------------------------------------------
.include ../../spice/tank_inductor.spice

* 1 A differential drive
xind   sa  sb  0  tank_inductor
iin    0   sa  dc 0 ac 1
iout   sb  0   dc 0 ac 1

* Q, inductance and loss
.control
ac lin 3 610meg 1220meg
let impedance = v(sa) - v(sb)
let quality   = imag(impedance) / real(impedance)
let henry     = imag(impedance) / (2 * pi * real(frequency))
let ohm = real(impedance)
let nh  = henry * 1e9
print quality nh ohm
.endc
.end
