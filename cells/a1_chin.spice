* a1_chin: CH_in, the input chopper: four bootstrapped NMOS switches (a1_bsw), each bootstrapped from its
* input-side terminal (the 100 ohm source). CHOP = 0: INP-RP, INN-RN; CHOP = 1: INP-RN, INN-RP.
* Review R5: <= 100 ohm and <= 10 ohm change over 0.45-1.35 V. Ron ~ 1/(k' W/L (AVDD - Vth)), k' ~ 240 uA/V2,
* Vth rising ~0.15 V over the range by body effect: W 30 um at L 0.15 -> 30 ohm at 0.9 V and a 3.2 ohm
* change over 0.45-1.35 V (benches/blk/a1_ron.sp), margin for the slow corners.
* CB 0.8 pF (20 x 20 um MIM) against ~90 fF of gate load: Vgs ~ 0.9 AVDD.
* Needs a1_bsw.spice.
.subckt a1_chin INP INN RP RN CHOP CHOPB AVDD AGND
XS1 INP RP CHOPB AVDD AGND a1_bsw wsw=30 cbw=20
XS2 INN RN CHOPB AVDD AGND a1_bsw wsw=30 cbw=20
XS3 INP RN CHOP AVDD AGND a1_bsw wsw=30 cbw=20
XS4 INN RP CHOP AVDD AGND a1_bsw wsw=30 cbw=20
.ends a1_chin
