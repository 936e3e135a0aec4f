* cmp_duty: review R2 at the corner's models: duty of PWM against a DC differential O2 input at -95, -93, -50, 0,
*   +50, +93 and +95 % of the carrier's own peak, with the real carrier (cells/carrier.spice) driving TRIP/TRIN.
*   The carrier carries one real comparator (the 0 point); the others see it through ideal unity buffers, so it
*   is loaded as in the amplifier. A first transient measures the carrier's peak at this corner (its amplitude
*   moves +-40 % over corners); the inputs are then set to those fractions of it and a second transient reads
*   the duty, the mean of PWM/AVDD over 5 whole CLK periods from 15 us. Ideal duty: 0.5 + 0.5 vin/Vpk.
*   Prints each point's duty error, the largest over all points (cmp_duty_err_pct, in % of the PWM period) and
*   the largest within +-93 % (cmp_duty_err_93_pct: the plan sizes the comparator for a modulation of 0.93).
*   At +-95 % the narrower pulse is 2.5 % of the period (12 ns), its overdrive at the pair ~5 % of Vpk / 2.
.param tclk={1/2.1e6} vpk=0.5 con=0
VAVDD AVDD 0 {vdd}
VCM VCMX 0 {vdd/2}
VCLK CLK 0 PULSE(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
* RST_N released in mid half-period (CLK high from tclk/2 to tclk), as the whole-circuit benches do
VRST RST 0 PWL(0 0 {0.75*tclk+4*tclk} 0 {0.75*tclk+4*tclk+100p} {vdd})
IIBT AVDD IBT 10u
XTRI CLK RST TRIP TRIN VCMX IBT AVDD 0 carrier
ETP TPB 0 TRIP 0 1
ETN TNB 0 TRIN 0 1
* point 0: vin = -0.95 Vpk (con = 0 in the first transient: the inputs at VCM)
IIB0 AVDD IB0 10u
VIP0 OP0 0 {vdd/2 + con*(-0.95)*vpk/2}
VIN0 ON0 0 {vdd/2 - con*(-0.95)*vpk/2}
XC0 OP0 ON0 TPB TNB PWM0 PWMB0 IB0 AVDD 0 comparator
CL0 PWM0 0 20f
CLB0 PWMB0 0 20f
* point 1: vin = -0.93 Vpk (con = 0 in the first transient: the inputs at VCM)
IIB1 AVDD IB1 10u
VIP1 OP1 0 {vdd/2 + con*(-0.93)*vpk/2}
VIN1 ON1 0 {vdd/2 - con*(-0.93)*vpk/2}
XC1 OP1 ON1 TPB TNB PWM1 PWMB1 IB1 AVDD 0 comparator
CL1 PWM1 0 20f
CLB1 PWMB1 0 20f
* point 2: vin = -0.5 Vpk (con = 0 in the first transient: the inputs at VCM)
IIB2 AVDD IB2 10u
VIP2 OP2 0 {vdd/2 + con*(-0.5)*vpk/2}
VIN2 ON2 0 {vdd/2 - con*(-0.5)*vpk/2}
XC2 OP2 ON2 TPB TNB PWM2 PWMB2 IB2 AVDD 0 comparator
CL2 PWM2 0 20f
CLB2 PWMB2 0 20f
* point 3: vin = 0.0 Vpk (con = 0 in the first transient: the inputs at VCM)
IIB3 AVDD IB3 10u
VIP3 OP3 0 {vdd/2 + con*(0.0)*vpk/2}
VIN3 ON3 0 {vdd/2 - con*(0.0)*vpk/2}
XC3 OP3 ON3 TRIP TRIN PWM3 PWMB3 IB3 AVDD 0 comparator
CL3 PWM3 0 20f
CLB3 PWMB3 0 20f
* point 4: vin = 0.5 Vpk (con = 0 in the first transient: the inputs at VCM)
IIB4 AVDD IB4 10u
VIP4 OP4 0 {vdd/2 + con*(0.5)*vpk/2}
VIN4 ON4 0 {vdd/2 - con*(0.5)*vpk/2}
XC4 OP4 ON4 TPB TNB PWM4 PWMB4 IB4 AVDD 0 comparator
CL4 PWM4 0 20f
CLB4 PWMB4 0 20f
* point 5: vin = 0.93 Vpk (con = 0 in the first transient: the inputs at VCM)
IIB5 AVDD IB5 10u
VIP5 OP5 0 {vdd/2 + con*(0.93)*vpk/2}
VIN5 ON5 0 {vdd/2 - con*(0.93)*vpk/2}
XC5 OP5 ON5 TPB TNB PWM5 PWMB5 IB5 AVDD 0 comparator
CL5 PWM5 0 20f
CLB5 PWMB5 0 20f
* point 6: vin = 0.95 Vpk (con = 0 in the first transient: the inputs at VCM)
IIB6 AVDD IB6 10u
VIP6 OP6 0 {vdd/2 + con*(0.95)*vpk/2}
VIN6 ON6 0 {vdd/2 - con*(0.95)*vpk/2}
XC6 OP6 ON6 TPB TNB PWM6 PWMB6 IB6 AVDD 0 comparator
CL6 PWM6 0 20f
CLB6 PWMB6 0 20f
.control
save TRIP TRIN PWM0 PWM1 PWM2 PWM3 PWM4 PWM5 PWM6 v(avdd)
tran 0.2n 8.1u 0 0.5n
let tri = v(TRIP)-v(TRIN)
meas tran trpp pp tri from=5.714286u to=8.095238u
let vpk1 = trpp/2
echo "carrier_vpk_v = $&vpk1"
alterparam vpk = $&vpk1
alterparam con = 1
reset
tran 0.2n 17.4u 0 0.5n
let tri = v(TRIP)-v(TRIN)
meas tran trpp2 pp tri from=15u to=17.380952u
meas tran va avg v(avdd) from=15u to=17.380952u
let vpkm = trpp2/2
let errmax = 0
let err93 = 0
meas tran d0 avg v(PWM0) from=15u to=17.380952u
let e0 = 100*abs(d0/va - (0.5 + 0.5*(-0.95)*tran1.vpk1/vpkm))
let errmax = max(errmax, e0)
meas tran d1 avg v(PWM1) from=15u to=17.380952u
let e1 = 100*abs(d1/va - (0.5 + 0.5*(-0.93)*tran1.vpk1/vpkm))
let errmax = max(errmax, e1)
let err93 = max(err93, e1)
meas tran d2 avg v(PWM2) from=15u to=17.380952u
let e2 = 100*abs(d2/va - (0.5 + 0.5*(-0.5)*tran1.vpk1/vpkm))
let errmax = max(errmax, e2)
let err93 = max(err93, e2)
meas tran d3 avg v(PWM3) from=15u to=17.380952u
let e3 = 100*abs(d3/va - (0.5 + 0.5*(0.0)*tran1.vpk1/vpkm))
let errmax = max(errmax, e3)
let err93 = max(err93, e3)
meas tran d4 avg v(PWM4) from=15u to=17.380952u
let e4 = 100*abs(d4/va - (0.5 + 0.5*(0.5)*tran1.vpk1/vpkm))
let errmax = max(errmax, e4)
let err93 = max(err93, e4)
meas tran d5 avg v(PWM5) from=15u to=17.380952u
let e5 = 100*abs(d5/va - (0.5 + 0.5*(0.93)*tran1.vpk1/vpkm))
let errmax = max(errmax, e5)
let err93 = max(err93, e5)
meas tran d6 avg v(PWM6) from=15u to=17.380952u
let e6 = 100*abs(d6/va - (0.5 + 0.5*(0.95)*tran1.vpk1/vpkm))
let errmax = max(errmax, e6)
echo "cmp_duty_err_m95_pct = $&e0"
echo "cmp_duty_err_m93_pct = $&e1"
echo "cmp_duty_err_m50_pct = $&e2"
echo "cmp_duty_err_0_pct = $&e3"
echo "cmp_duty_err_p50_pct = $&e4"
echo "cmp_duty_err_p93_pct = $&e5"
echo "cmp_duty_err_p95_pct = $&e6"
echo "cmp_duty_err_pct = $&errmax"
echo "cmp_duty_err_93_pct = $&err93"
.endc
.end
