* comparator_duty: review R2 at tt, 27 C: duty of PWM against a DC differential O2 input swept to +-95 %
*   of the carrier peak, with the real carrier driving TRIP/TRIN. The carrier carries one real comparator
*   (point 0); the other points see the carrier through ideal unity buffers, so the carrier is loaded as in
*   the amplifier. Duty is the mean of PWM/AVDD over 5 whole CLK periods from 15 us (the carrier's leak has
*   settled); Vpk is the measured peak differential carrier over the same window; the ideal duty is
*   0.5 + 0.5 vin/Vpk. Prints duty at each point and the largest error.
* run: ngspice -b benches/blk/comparator_duty.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/carrier.spice
.include ../../cells/comparator.spice
.temp 27
.param vdd=1.8 pvdd=5.0
.param tclk={1/2.1e6} vpk=0.5
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
VCLK CLK 0 PULSE(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
VRST RST 0 PWL(0 0 0.5u 0 0.5001u {vdd})
IIBT AVDD IBT 10u
XTRI CLK RST TRIP TRIN VCMX IBT AVDD 0 carrier
ETP TPB 0 TRIP 0 1
ETN TNB 0 TRIN 0 1
* point 0: vin = -0.95 Vpk
IIB0 AVDD IB0 10u
VIP0 OP0 0 {vdd/2 + -0.95*vpk/2}
VIN0 ON0 0 {vdd/2 - -0.95*vpk/2}
XC0 OP0 ON0 TPB TNB PWM0 PWMB0 IB0 AVDD 0 comparator
CL0 PWM0 0 20f
CLB0 PWMB0 0 20f
* point 1: vin = -0.8 Vpk
IIB1 AVDD IB1 10u
VIP1 OP1 0 {vdd/2 + -0.8*vpk/2}
VIN1 ON1 0 {vdd/2 - -0.8*vpk/2}
XC1 OP1 ON1 TPB TNB PWM1 PWMB1 IB1 AVDD 0 comparator
CL1 PWM1 0 20f
CLB1 PWMB1 0 20f
* point 2: vin = -0.6 Vpk
IIB2 AVDD IB2 10u
VIP2 OP2 0 {vdd/2 + -0.6*vpk/2}
VIN2 ON2 0 {vdd/2 - -0.6*vpk/2}
XC2 OP2 ON2 TPB TNB PWM2 PWMB2 IB2 AVDD 0 comparator
CL2 PWM2 0 20f
CLB2 PWMB2 0 20f
* point 3: vin = -0.4 Vpk
IIB3 AVDD IB3 10u
VIP3 OP3 0 {vdd/2 + -0.4*vpk/2}
VIN3 ON3 0 {vdd/2 - -0.4*vpk/2}
XC3 OP3 ON3 TPB TNB PWM3 PWMB3 IB3 AVDD 0 comparator
CL3 PWM3 0 20f
CLB3 PWMB3 0 20f
* point 4: vin = -0.2 Vpk
IIB4 AVDD IB4 10u
VIP4 OP4 0 {vdd/2 + -0.2*vpk/2}
VIN4 ON4 0 {vdd/2 - -0.2*vpk/2}
XC4 OP4 ON4 TPB TNB PWM4 PWMB4 IB4 AVDD 0 comparator
CL4 PWM4 0 20f
CLB4 PWMB4 0 20f
* point 5: vin = 0.0 Vpk
IIB5 AVDD IB5 10u
VIP5 OP5 0 {vdd/2 + 0.0*vpk/2}
VIN5 ON5 0 {vdd/2 - 0.0*vpk/2}
XC5 OP5 ON5 TRIP TRIN PWM5 PWMB5 IB5 AVDD 0 comparator
CL5 PWM5 0 20f
CLB5 PWMB5 0 20f
* point 6: vin = 0.2 Vpk
IIB6 AVDD IB6 10u
VIP6 OP6 0 {vdd/2 + 0.2*vpk/2}
VIN6 ON6 0 {vdd/2 - 0.2*vpk/2}
XC6 OP6 ON6 TPB TNB PWM6 PWMB6 IB6 AVDD 0 comparator
CL6 PWM6 0 20f
CLB6 PWMB6 0 20f
* point 7: vin = 0.4 Vpk
IIB7 AVDD IB7 10u
VIP7 OP7 0 {vdd/2 + 0.4*vpk/2}
VIN7 ON7 0 {vdd/2 - 0.4*vpk/2}
XC7 OP7 ON7 TPB TNB PWM7 PWMB7 IB7 AVDD 0 comparator
CL7 PWM7 0 20f
CLB7 PWMB7 0 20f
* point 8: vin = 0.6 Vpk
IIB8 AVDD IB8 10u
VIP8 OP8 0 {vdd/2 + 0.6*vpk/2}
VIN8 ON8 0 {vdd/2 - 0.6*vpk/2}
XC8 OP8 ON8 TPB TNB PWM8 PWMB8 IB8 AVDD 0 comparator
CL8 PWM8 0 20f
CLB8 PWMB8 0 20f
* point 9: vin = 0.8 Vpk
IIB9 AVDD IB9 10u
VIP9 OP9 0 {vdd/2 + 0.8*vpk/2}
VIN9 ON9 0 {vdd/2 - 0.8*vpk/2}
XC9 OP9 ON9 TPB TNB PWM9 PWMB9 IB9 AVDD 0 comparator
CL9 PWM9 0 20f
CLB9 PWMB9 0 20f
* point 10: vin = 0.95 Vpk
IIB10 AVDD IB10 10u
VIP10 OP10 0 {vdd/2 + 0.95*vpk/2}
VIN10 ON10 0 {vdd/2 - 0.95*vpk/2}
XC10 OP10 ON10 TPB TNB PWM10 PWMB10 IB10 AVDD 0 comparator
CL10 PWM10 0 20f
CLB10 PWMB10 0 20f
.control
set num_threads=1
save TRIP TRIN PWM0 PWM1 PWM2 PWM3 PWM4 PWM5 PWM6 PWM7 PWM8 PWM9 PWM10
tran 0.2n 17.4u 0 0.5n
let tri = v(TRIP)-v(TRIN)
meas tran trpp pp tri from=15u to=17.380952u
let vpkm = trpp/2
let errmax = 0
meas tran d0 avg v(PWM0) from=15u to=17.380952u
let duty_0 = d0/1.8
let ideal_0 = 0.5 + 0.5*-0.95*0.5/vpkm
let err_0 = abs(duty_0 - ideal_0)
if err_0 > errmax
  let errmax = err_0
end
echo "vin_over_vpk = -0.95  duty = $&duty_0  ideal = $&ideal_0"
meas tran d1 avg v(PWM1) from=15u to=17.380952u
let duty_1 = d1/1.8
let ideal_1 = 0.5 + 0.5*-0.8*0.5/vpkm
let err_1 = abs(duty_1 - ideal_1)
if err_1 > errmax
  let errmax = err_1
end
echo "vin_over_vpk = -0.8  duty = $&duty_1  ideal = $&ideal_1"
meas tran d2 avg v(PWM2) from=15u to=17.380952u
let duty_2 = d2/1.8
let ideal_2 = 0.5 + 0.5*-0.6*0.5/vpkm
let err_2 = abs(duty_2 - ideal_2)
if err_2 > errmax
  let errmax = err_2
end
echo "vin_over_vpk = -0.6  duty = $&duty_2  ideal = $&ideal_2"
meas tran d3 avg v(PWM3) from=15u to=17.380952u
let duty_3 = d3/1.8
let ideal_3 = 0.5 + 0.5*-0.4*0.5/vpkm
let err_3 = abs(duty_3 - ideal_3)
if err_3 > errmax
  let errmax = err_3
end
echo "vin_over_vpk = -0.4  duty = $&duty_3  ideal = $&ideal_3"
meas tran d4 avg v(PWM4) from=15u to=17.380952u
let duty_4 = d4/1.8
let ideal_4 = 0.5 + 0.5*-0.2*0.5/vpkm
let err_4 = abs(duty_4 - ideal_4)
if err_4 > errmax
  let errmax = err_4
end
echo "vin_over_vpk = -0.2  duty = $&duty_4  ideal = $&ideal_4"
meas tran d5 avg v(PWM5) from=15u to=17.380952u
let duty_5 = d5/1.8
let ideal_5 = 0.5 + 0.5*0.0*0.5/vpkm
let err_5 = abs(duty_5 - ideal_5)
if err_5 > errmax
  let errmax = err_5
end
echo "vin_over_vpk = 0.0  duty = $&duty_5  ideal = $&ideal_5"
meas tran d6 avg v(PWM6) from=15u to=17.380952u
let duty_6 = d6/1.8
let ideal_6 = 0.5 + 0.5*0.2*0.5/vpkm
let err_6 = abs(duty_6 - ideal_6)
if err_6 > errmax
  let errmax = err_6
end
echo "vin_over_vpk = 0.2  duty = $&duty_6  ideal = $&ideal_6"
meas tran d7 avg v(PWM7) from=15u to=17.380952u
let duty_7 = d7/1.8
let ideal_7 = 0.5 + 0.5*0.4*0.5/vpkm
let err_7 = abs(duty_7 - ideal_7)
if err_7 > errmax
  let errmax = err_7
end
echo "vin_over_vpk = 0.4  duty = $&duty_7  ideal = $&ideal_7"
meas tran d8 avg v(PWM8) from=15u to=17.380952u
let duty_8 = d8/1.8
let ideal_8 = 0.5 + 0.5*0.6*0.5/vpkm
let err_8 = abs(duty_8 - ideal_8)
if err_8 > errmax
  let errmax = err_8
end
echo "vin_over_vpk = 0.6  duty = $&duty_8  ideal = $&ideal_8"
meas tran d9 avg v(PWM9) from=15u to=17.380952u
let duty_9 = d9/1.8
let ideal_9 = 0.5 + 0.5*0.8*0.5/vpkm
let err_9 = abs(duty_9 - ideal_9)
if err_9 > errmax
  let errmax = err_9
end
echo "vin_over_vpk = 0.8  duty = $&duty_9  ideal = $&ideal_9"
meas tran d10 avg v(PWM10) from=15u to=17.380952u
let duty_10 = d10/1.8
let ideal_10 = 0.5 + 0.5*0.95*0.5/vpkm
let err_10 = abs(duty_10 - ideal_10)
if err_10 > errmax
  let errmax = err_10
end
echo "vin_over_vpk = 0.95  duty = $&duty_10  ideal = $&ideal_10"
let carrier_vpk_v = vpkm
let duty_err_max = errmax
print carrier_vpk_v duty_err_max
.endc
.end
