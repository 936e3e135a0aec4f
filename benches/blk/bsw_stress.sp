* ---------------------------------------------------------------------------------------------------------------
* bsw_stress.sp: device stress of a1_core's eight bootstrapped switches
* ---------------------------------------------------------------------------------------------------------------
* CH_in (a1_chin) and CH_vir (a1_chvir) driven as in a1_core: CHOPLV/CHOPLVB from fb_chopper's last two line
* driver stages (hv_lvinv 2/5 and 8/20, from 0.1 ns edges) over the route (75 fF) and A1's chopper gates (0.3 pF,
* their gate area), into a1_core's EN inverter and gating gates (PHA = NOR(CHOPLV, ENB), PHB = NAND(CHOPLVB, EN)).
* EN rises at 0.2 us (PHB off, PHA on: the first bootstrapped turn-on), then CHOP changes every 0.5 us (ten times
* as often as in the circuit, so that each switch turns on and off over its whole input range).
* CH_in: INP ramps 0.45 -> 1.35 V and INN 1.35 -> 0.45 V over 0.2-10.2 us (input CM 0.9 +- 0.2 V plus the 0.5 W
* signal, 0.425 V a side), each through its 100 ohm source; RP/RN into R_IN (25 k) to X.
* CH_vir: X = 0.9 -> 1.5 V over the same time (0.93-1.43 V over the corners): SP/SN held at X (A1's virtual
* ground), XP/XN on CH_vir, R_IN from CH_in and R_FB (100 k) to X's level, 0.1 pF of resistor and wire.
* Wire capacitance: each switch's inner nets get the extracted a1_core's (layout/a1_core.tcl as drawn with this
* a1_bsw, signoff/a1.toml's netlist, its coupling counted to ground); PHA/PHB ~110 fF each.
* Figures, the largest |Vgs|, |Vgd|, |Vds| over the run (the kit's 1.8 V rating: V_GS, V_DS 0 to 1.95 V):
*   bsw_lv_v         every device of the eight switches, their inverters and CF included
*   bsw_lv_inner_v   the same without pairs on AGND (as benches/power.sp's lv_v)
*   bsw_chin_v, bsw_chvir_v, and bsw_dev_NAME for each device (its largest, V) over the eight switches
*   bsw_vgs_min_v    the least bootstrapped MSW drive G - VIN at the end of an on phase
* Runs at tt by `make blocks`; at the corners under `signoff sim` with a configuration that includes
* signoff/jurlo.toml and lists this deck as a [[bench]] (signoff then supplies models, temperature and vdd).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/a1_bsw.spice
.include ../../cells/a1_chin.spice
.include ../../cells/a1_chvir.spice
.include ../../cells/a1_cmfb.spice
.include ../../cells/a1_core.spice
.include ../../cells/hv_lvinv.spice
.param vdd=1.8
VAVDD AVDD 0 {vdd}
VEN EN 0 pwl(0 0 0.2u 0 0.2001u {vdd})
* CHOP: first rise at 0.7 us; CHOPLV = 0 and CHOPLVB = 1 before (fb_chopper in reset)
VCI CI 0 pulse(0 {vdd} 0.7u 0.1n 0.1n {0.5u-0.1n} 1u)
VCIB CIB 0 pulse({vdd} 0 0.7u 0.1n 0.1n {0.5u-0.1n} 1u)
XD1 CI o2 AVDD 0 hv_lvinv wn=2 wp=5
XD2 o2 CHOPLV AVDD 0 hv_lvinv wn=8 wp=20
XDB1 CIB ob2 AVDD 0 hv_lvinv wn=2 wp=5
XDB2 ob2 CHOPLVB AVDD 0 hv_lvinv wn=8 wp=20
CWL CHOPLV 0 75f
CWLB CHOPLVB 0 75f
CAL CHOPLV 0 0.3p
CALB CHOPLVB 0 0.3p
XENI EN ENB AVDD 0 a1_cmfb_inv
XGA CHOPLV ENB PHA AVDD 0 a1_core_nor2
XGB CHOPLVB EN PHB AVDD 0 a1_core_nand2
CPA PHA 0 80f
CPAC PHA CHOPLV 5f
CPB PHB 0 80f
CPBC PHB CHOPLVB 3f
CPAB PHA PHB 17f
* inputs
VIP SIP 0 pwl(0 0.45 0.2u 0.45 10.2u 1.35)
VIN SIN 0 pwl(0 1.35 0.2u 1.35 10.2u 0.45)
RSP SIP INP 100
RSN SIN INN 100
CINP INP 0 100f
CINN INN 0 100f
VXS XS 0 pwl(0 0.9 0.2u 0.9 10.2u 1.5)
XCI INP INN RP RN PHB PHA AVDD 0 a1_chin
RRP RP XP 25k
RRN RN XN 25k
CRP RP 0 130f
CRN RN 0 130f
RFP XS XP 100k
RFN XS XN 100k
CXP XP 0 100f
CXN XN 0 100f
XCV XP XN SP SN PHB PHA AVDD 0 a1_chvir
VSP SP XS 0
VSN SN XS 0
* wire capacitance of the switches' inner nets (extracted)
.param cwi_g=37f cwi_t=65f cwi_b=91f cwi_q=23f cwi_n1=25f cwi_phib=31f cwi_n2=13f cwi_h=16f cwi_phf=31f
.param cwv_g=29f cwv_t=35f cwv_b=51f cwv_q=19f cwv_n1=19f cwv_phib=25f cwv_n2=10.5f cwv_h=13f cwv_phf=26f
CI1G xci.xs1.g 0 {cwi_g}
CI1T xci.xs1.t 0 {cwi_t}
CI1B xci.xs1.b 0 {cwi_b}
CI1Q xci.xs1.q 0 {cwi_q}
CI1N xci.xs1.n1 0 {cwi_n1}
CI1P xci.xs1.phib 0 {cwi_phib}
CI1M xci.xs1.n2 0 {cwi_n2}
CI1H xci.xs1.h 0 {cwi_h}
CI1F xci.xs1.phf 0 {cwi_phf}
CI2G xci.xs2.g 0 {cwi_g}
CI2T xci.xs2.t 0 {cwi_t}
CI2B xci.xs2.b 0 {cwi_b}
CI2Q xci.xs2.q 0 {cwi_q}
CI2N xci.xs2.n1 0 {cwi_n1}
CI2P xci.xs2.phib 0 {cwi_phib}
CI2M xci.xs2.n2 0 {cwi_n2}
CI2H xci.xs2.h 0 {cwi_h}
CI2F xci.xs2.phf 0 {cwi_phf}
CI3G xci.xs3.g 0 {cwi_g}
CI3T xci.xs3.t 0 {cwi_t}
CI3B xci.xs3.b 0 {cwi_b}
CI3Q xci.xs3.q 0 {cwi_q}
CI3N xci.xs3.n1 0 {cwi_n1}
CI3P xci.xs3.phib 0 {cwi_phib}
CI3M xci.xs3.n2 0 {cwi_n2}
CI3H xci.xs3.h 0 {cwi_h}
CI3F xci.xs3.phf 0 {cwi_phf}
CI4G xci.xs4.g 0 {cwi_g}
CI4T xci.xs4.t 0 {cwi_t}
CI4B xci.xs4.b 0 {cwi_b}
CI4Q xci.xs4.q 0 {cwi_q}
CI4N xci.xs4.n1 0 {cwi_n1}
CI4P xci.xs4.phib 0 {cwi_phib}
CI4M xci.xs4.n2 0 {cwi_n2}
CI4H xci.xs4.h 0 {cwi_h}
CI4F xci.xs4.phf 0 {cwi_phf}
CV1G xcv.xs1.g 0 {cwv_g}
CV1T xcv.xs1.t 0 {cwv_t}
CV1B xcv.xs1.b 0 {cwv_b}
CV1Q xcv.xs1.q 0 {cwv_q}
CV1N xcv.xs1.n1 0 {cwv_n1}
CV1P xcv.xs1.phib 0 {cwv_phib}
CV1M xcv.xs1.n2 0 {cwv_n2}
CV1H xcv.xs1.h 0 {cwv_h}
CV1F xcv.xs1.phf 0 {cwv_phf}
CV2G xcv.xs2.g 0 {cwv_g}
CV2T xcv.xs2.t 0 {cwv_t}
CV2B xcv.xs2.b 0 {cwv_b}
CV2Q xcv.xs2.q 0 {cwv_q}
CV2N xcv.xs2.n1 0 {cwv_n1}
CV2P xcv.xs2.phib 0 {cwv_phib}
CV2M xcv.xs2.n2 0 {cwv_n2}
CV2H xcv.xs2.h 0 {cwv_h}
CV2F xcv.xs2.phf 0 {cwv_phf}
CV3G xcv.xs3.g 0 {cwv_g}
CV3T xcv.xs3.t 0 {cwv_t}
CV3B xcv.xs3.b 0 {cwv_b}
CV3Q xcv.xs3.q 0 {cwv_q}
CV3N xcv.xs3.n1 0 {cwv_n1}
CV3P xcv.xs3.phib 0 {cwv_phib}
CV3M xcv.xs3.n2 0 {cwv_n2}
CV3H xcv.xs3.h 0 {cwv_h}
CV3F xcv.xs3.phf 0 {cwv_phf}
CV4G xcv.xs4.g 0 {cwv_g}
CV4T xcv.xs4.t 0 {cwv_t}
CV4B xcv.xs4.b 0 {cwv_b}
CV4Q xcv.xs4.q 0 {cwv_q}
CV4N xcv.xs4.n1 0 {cwv_n1}
CV4P xcv.xs4.phib 0 {cwv_phib}
CV4M xcv.xs4.n2 0 {cwv_n2}
CV4H xcv.xs4.h 0 {cwv_h}
CV4F xcv.xs4.phf 0 {cwv_phf}
.control
set num_threads=1
set sw = ( xci.xs1. xci.xs2. xci.xs3. xci.xs4. xcv.xs1. xcv.xs2. xcv.xs3. xcv.xs4. )
set si = ( inp inn inp inn xp xn xp xn )
set so = ( rp rn rn rp sp sn sn sp )
* the end of an on phase after EN: PHA's (S1, S2) at 5.69 us, PHB's (S3, S4) at 5.19 us
set tv = ( 5.69u 5.69u 5.19u 5.19u 5.69u 5.69u 5.19u 5.19u )
* a1_bsw's devices by drain, gate, source (inner nets by name; vin, vout, avdd, agnd the ports), and whether
* the drain or the source is on AGND
set dn = ( iphn iphp cf msw mc mt mgt mg1 mg2 mb1 mb2 mbh ihn ihp mk mq mqp )
set dd = ( phib phib agnd vout t g g n2 n1 b b b h h q q q )
set dg = ( phf phf phf g g q t avdd phib phib g h n1 n1 phf g phf )
set ds = ( agnd avdd agnd vin avdd t n2 n1 agnd agnd vin agnd agnd avdd b b avdd )
set da = ( 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 )
set sa = ( 1 0 1 0 0 0 0 0 1 1 0 1 1 0 0 0 0 )
set inner = ( phf phib g t b q n1 n2 h )
save v(avdd) v(inp) v(inn) v(rp) v(rn) v(xp) v(xn) v(sp) v(sn) v(pha) v(phb)
foreach s $sw
  foreach n $inner
    save v($s$n)
  end
end
tran 10p 10.4u 0 0.1n
* a run that did not finish fails here, not on figures of zero
let bsw_npts = 0
let bsw_npts = length(v(avdd))
if bsw_npts < 1000
  echo "Error: no transient data ($&bsw_npts points)"
  quit 1
end
let s_avdd = v(avdd)
let s_agnd = 0 * v(avdd)
let bsw_lv_v = 0
let bsw_lv_inner_v = 0
let bsw_chin_v = 0
let bsw_chvir_v = 0
let bsw_vgs_min_v = 10
set worst = none
foreach n $dn
  let dm_$n = 0
end
foreach i 1 2 3 4 5 6 7 8
  set s = $sw[$i]
  let s_vin = v($si[$i])
  let s_vout = v($so[$i])
  foreach n $inner
    let s_$n = v($s$n)
  end
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    set n = $dn[$j]
    let pgd = vecmax(abs(s_$dg[$j] - s_$dd[$j]))
    let pgs = vecmax(abs(s_$dg[$j] - s_$ds[$j]))
    let pds = vecmax(abs(s_$dd[$j] - s_$ds[$j]))
    let m = max(max(pgd, pgs), pds)
    let dm_$n = max(dm_$n, m)
    if m > bsw_lv_v
      let bsw_lv_v = m
      set worst = "$s$n gd $&pgd gs $&pgs ds $&pds"
    end
    if $i < 5
      let bsw_chin_v = max(bsw_chin_v, m)
    else
      let bsw_chvir_v = max(bsw_chvir_v, m)
    end
    let mna = max(max(pgd * (1 - $da[$j]), pgs * (1 - $sa[$j])), pds * (1 - $da[$j]) * (1 - $sa[$j]))
    let bsw_lv_inner_v = max(bsw_lv_inner_v, mna)
  end
  let vgs = s_g - s_vin
  meas tran va find vgs at=$tv[$i]
  let bsw_vgs_min_v = min(bsw_vgs_min_v, va)
end
echo "worst device: $worst"
echo "bsw_lv_v = $&bsw_lv_v"
echo "bsw_lv_inner_v = $&bsw_lv_inner_v"
echo "bsw_chin_v = $&bsw_chin_v"
echo "bsw_chvir_v = $&bsw_chvir_v"
foreach n $dn
  let tmp = dm_$n
  echo "bsw_dev_$n = $&tmp"
end
echo "bsw_vgs_min_v = $&bsw_vgs_min_v"
.endc
.end
