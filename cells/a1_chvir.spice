* a1_chvir: CH_vir, the virtual-ground chopper between the R_IN/R_FB junctions X and A1's inputs S:
* four bootstrapped NMOS switches (a1_bsw), bootstrapped from the X side. CHOP = 0: XP-SP, XN-SN;
* CHOP = 1: XP-SN, XN-SP. Review R1: must conduct over X = 0.9-1.5 V at AVDD 1.7 V: with Vgs ~ AVDD the
* switch stays on at any X. It carries only C1's current, so Ron sets a zero with C1 far above the loop;
* mismatch budget 25 ohm (R6): W 6 um -> Ron 160-180 ohm over 0.9-1.5 V (a1_ron.sp). CB 0.25 pF (11 x 11 um) against ~25 fF of gate:
* a small CB keeps the charge drawn from X at each chop small.
* Needs a1_bsw.spice.
.subckt a1_chvir XP XN SP SN CHOP CHOPB AVDD AGND
XS1 XP SP CHOPB AVDD AGND a1_bsw wsw=6 cbw=11
XS2 XN SN CHOPB AVDD AGND a1_bsw wsw=6 cbw=11
XS3 XP SN CHOP AVDD AGND a1_bsw wsw=6 cbw=11
XS4 XN SP CHOP AVDD AGND a1_bsw wsw=6 cbw=11
.ends a1_chvir
