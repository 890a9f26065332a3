OTA loop gains under the integrator loads
* ==============================================================================
* ota_loop.sp   OTA differential and common-mode loop gains
* ==============================================================================

.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/dacsw.spice
.include ../ip/bootsw.spice
.include ../ip/wires.spice

.option method=gear reltol=1e-4 itl1=1000 itl2=200

* ------------------------------------------------------------------------------
* Integrator loads
* ------------------------------------------------------------------------------

* The reference switches are the dacsw block with D = 1 and its drivers held
* at the phase, and an open bootstrapped switch is the bootsw block with its
* clock low. A closed bootstrapped switch is its main NMOS with the gate held
* at the input plus VDD, because its charged bootstrap capacitor has no DC
* operating point.

* integrator 1, phase 2: Cs1 between the references and the virtual grounds
.subckt load1_phase2 vgp vgn lp ln vcmi vcm vrefp vrefn vdd vss
XCFP  vgn lp   cap_cmim w=63.19u l=63.19u
XCFN  vgp ln   cap_cmim w=63.19u l=63.19u
XCSP  rpp lpp  cap_cmim w=36.46u l=36.46u
XCSN  rpn lpn  cap_cmim w=36.46u l=36.46u
XMRP1 rpp vss vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRN1 rpn vss vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRP2 rpp vdd vgn  vss  sg13_lv_nmos w=2u l=0.13u
XMRN2 rpn vdd vgp  vss  sg13_lv_nmos w=2u l=0.13u
XDAC  vdd vss vdd vrefp vrefn lpp lpn vdd vss  dacsw
XSIP  vcm lpp vss vdd vdd vss  bootsw
XSIN  vcm lpn vss vdd vdd vss  bootsw
XSTP  vcm lpp vss vdd vdd vss  bootsw
XSTN  vcm lpn vss vdd vdd vss  bootsw
* integrator 2 sampling switches, open
XS2P  lp  s2p vss vdd vdd vss  bootsw
XS2N  ln  s2n vss vdd vdd vss  bootsw
XC2P  r2p s2p  cap_cmim w=12.86u l=12.86u
XC2N  r2n s2n  cap_cmim w=12.86u l=12.86u
RS2P  s2p vrefp 3k
RS2N  s2n vrefn 3k
RR2P  r2p vcmi  1k
RR2N  r2n vcmi  1k
XWLP  lpp vss  wire_plate
XWLN  lpn vss  wire_plate
XWGP  vgp vss  wire_plate
XWGN  vgn vss  wire_plate
XWOP  lp  vss  wire_output
XWON  ln  vss  wire_output
.ends load1_phase2

* integrator 1, phase 1: Cf1 alone, output sampled onto Cs2
.subckt load1_phase1 vgp vgn lp ln vcmi vcm vrefp vrefn vdd vss
XCFP  vgn lp   cap_cmim w=63.19u l=63.19u
XCFN  vgp ln   cap_cmim w=63.19u l=63.19u
XCSP  rpp lpp  cap_cmim w=36.46u l=36.46u
XCSN  rpn lpn  cap_cmim w=36.46u l=36.46u
XMRP1 rpp vdd vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRN1 rpn vdd vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRP2 rpp vss vgn  vss  sg13_lv_nmos w=2u l=0.13u
XMRN2 rpn vss vgp  vss  sg13_lv_nmos w=2u l=0.13u
RINP  lpp vcm  1k
RINN  lpn vcm  1k
XDAC  vdd vss vss vrefp vrefn lpp lpn vdd vss  dacsw
XSTP  vcm lpp vss vdd vdd vss  bootsw
XSTN  vcm lpn vss vdd vdd vss  bootsw
* integrator 2 sampling: bootstrapped switch, Cs2, right plate to VCMI
XS2P  lp  g2p s2p  lp   sg13_lv_nmos w=8u l=0.13u ng=4
XS2N  ln  g2n s2n  ln   sg13_lv_nmos w=8u l=0.13u ng=4
EG2P  g2p lp  vdd vss 1
EG2N  g2n ln  vdd vss 1
XC2P  r2p s2p  cap_cmim w=12.86u l=12.86u
XC2N  r2n s2n  cap_cmim w=12.86u l=12.86u
XM2P  r2p vdd vcmi vss  sg13_lv_nmos w=1u l=0.13u
XM2N  r2n vdd vcmi vss  sg13_lv_nmos w=1u l=0.13u
XWLP  lpp vss  wire_plate
XWLN  lpn vss  wire_plate
XWGP  vgp vss  wire_plate
XWGN  vgn vss  wire_plate
XWSP  s2p vss  wire_plate
XWSN  s2n vss  wire_plate
XWOP  lp  vss  wire_output
XWON  ln  vss  wire_output
.ends load1_phase1

* integrator 2, phase 2: Cs2 between the references and the virtual grounds
.subckt load2_phase2 vgp vgn lp ln vcmi vcm vrefp vrefn vdd vss
XCFP  vgn lp   cap_cmim w=18.20u l=18.20u
XCFN  vgp ln   cap_cmim w=18.20u l=18.20u
XCSP  rpp lpp  cap_cmim w=12.86u l=12.86u
XCSN  rpn lpn  cap_cmim w=12.86u l=12.86u
XMRP1 rpp vss vcmi vss  sg13_lv_nmos w=1u l=0.13u
XMRN1 rpn vss vcmi vss  sg13_lv_nmos w=1u l=0.13u
XMRP2 rpp vdd vgn  vss  sg13_lv_nmos w=1u l=0.13u
XMRN2 rpn vdd vgp  vss  sg13_lv_nmos w=1u l=0.13u
XDAC  vdd vss vdd vrefp vrefn lpp lpn vdd vss  dacsw
XSIP  vcm lpp vss vdd vdd vss  bootsw
XSIN  vcm lpn vss vdd vdd vss  bootsw
* quantiser wells
CQP   lp  vss  100f
CQN   ln  vss  100f
XWLP  lpp vss  wire_plate
XWLN  lpn vss  wire_plate
XWGP  vgp vss  wire_plate
XWGN  vgn vss  wire_plate
XWOP  lp  vss  wire_output
XWON  ln  vss  wire_output
.ends load2_phase2

* integrator 2, phase 1: Cf2 alone
.subckt load2_phase1 vgp vgn lp ln vcmi vcm vrefp vrefn vdd vss
XCFP  vgn lp   cap_cmim w=18.20u l=18.20u
XCFN  vgp ln   cap_cmim w=18.20u l=18.20u
XCSP  rpp lpp  cap_cmim w=12.86u l=12.86u
XCSN  rpn lpn  cap_cmim w=12.86u l=12.86u
XMRP1 rpp vdd vcmi vss  sg13_lv_nmos w=1u l=0.13u
XMRN1 rpn vdd vcmi vss  sg13_lv_nmos w=1u l=0.13u
XMRP2 rpp vss vgn  vss  sg13_lv_nmos w=1u l=0.13u
XMRN2 rpn vss vgp  vss  sg13_lv_nmos w=1u l=0.13u
RINP  lpp vcm  1k
RINN  lpn vcm  1k
XDAC  vdd vss vss vrefp vrefn lpp lpn vdd vss  dacsw
CQP   lp  vss  100f
CQN   ln  vss  100f
XWLP  lpp vss  wire_plate
XWLN  lpn vss  wire_plate
XWGP  vgp vss  wire_plate
XWGN  vgn vss  wire_plate
XWOP  lp  vss  wire_output
XWON  ln  vss  wire_output
.ends load2_phase1

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

VDD   vdd 0 {vdd}
VCMS  vcms 0 {vdd/2}
RCM   vcms vcm 100
CCM   vcm 0 1n
VRPS  vrps 0 {vdd/2+0.25}
RRP   vrps vrefp 100
CRP   vrefp 0 1n
VRNS  vrns 0 {vdd/2-0.25}
RRN   vrns vrefn 100
CRN   vrefn 0 1n

* one bias block for each phase
IBA   0 iba 10u
RBA   iba 0 10meg
XBA   iba ib1a ib2a iqa vcmia vdd 0  bias
XQA   iqa iqa vdd vdd  sg13_lv_pmos w=2u l=1u
IBB   0 ibb 10u
RBB   ibb 0 10meg
XBB   ibb ib1b ib2b iqb vcmib vdd 0  bias
XQB   iqb iqb vdd vdd  sg13_lv_pmos w=2u l=1u

* DC feedback base levels, 2 VCMI - VCM, split by VD for the gain sweep
VD    vd 0 0
BVPA  vbpa 0 v=2*v(vcmia)-v(vcm)+v(vd)/2
BVNA  vbna 0 v=2*v(vcmia)-v(vcm)-v(vd)/2
BVPB  vbpb 0 v=2*v(vcmib)-v(vcm)+v(vd)/2
BVNB  vbnb 0 v=2*v(vcmib)-v(vcm)-v(vd)/2

* ------------------------------------------------------------------------------
* Loop copies
* ------------------------------------------------------------------------------

* Each copy breaks its loop at the OTA outputs with a Tian probe: VT in
* series (load side minus OTA side) and IT into the load side. The virtual
* grounds float at DC in both phases, so 1 Gohm from each output and 1 Gohm
* to 2 VCMI - VCM close the loop at DC and hold the inputs at VCMI. The same
* network, split by VD, walks the outputs across the swing for the DC gain.
* The common-mode loops pass through the CMFB inside the OTA, so they are
* broken at the second-stage drains by the post command (ampwell.cmloop),
* which splits each copy's OTA there and also kicks charge onto both
* outputs.

* OTA 1, phase 1
XO11  g11p g11n o11p o11n vcm ib1a vdd 0  ota
VT11P l11p o11p dc 0 ac 0
VT11N l11n o11n dc 0 ac 0
IT11P 0 l11p dc 0 ac 0
IT11N 0 l11n dc 0 ac 0
XL11  g11p g11n l11p l11n vcmia vcm vrefp vrefn vdd 0  load1_phase1
RD11A l11p g11n 1g
RD11B g11n vbna 1g
RD11C l11n g11p 1g
RD11D g11p vbpa 1g

* OTA 1, phase 2
XO12  g12p g12n o12p o12n vcm ib1b vdd 0  ota
VT12P l12p o12p dc 0 ac 0
VT12N l12n o12n dc 0 ac 0
IT12P 0 l12p dc 0 ac 0
IT12N 0 l12n dc 0 ac 0
XL12  g12p g12n l12p l12n vcmib vcm vrefp vrefn vdd 0  load1_phase2
RD12A l12p g12n 1g
RD12B g12n vbnb 1g
RD12C l12n g12p 1g
RD12D g12p vbpb 1g

* OTA 2, phase 1
XO21  g21p g21n o21p o21n vcm ib2a vdd 0  ota
VT21P l21p o21p dc 0 ac 0
VT21N l21n o21n dc 0 ac 0
IT21P 0 l21p dc 0 ac 0
IT21N 0 l21n dc 0 ac 0
XL21  g21p g21n l21p l21n vcmia vcm vrefp vrefn vdd 0  load2_phase1
RD21A l21p g21n 1g
RD21B g21n vbna 1g
RD21C l21n g21p 1g
RD21D g21p vbpa 1g

* OTA 2, phase 2
XO22  g22p g22n o22p o22n vcm ib2b vdd 0  ota
VT22P l22p o22p dc 0 ac 0
VT22N l22n o22n dc 0 ac 0
IT22P 0 l22p dc 0 ac 0
IT22N 0 l22n dc 0 ac 0
XL22  g22p g22n l22p l22n vcmib vcm vrefp vrefn vdd 0  load2_phase2
RD22A l22p g22n 1g
RD22B g22n vbnb 1g
RD22C l22n g22p 1g
RD22D g22p vbpb 1g

* starting guesses for the operating point of four high-gain copies
.nodeset v(o11p)={vdd/2} v(o11n)={vdd/2} v(l11p)={vdd/2} v(l11n)={vdd/2}
+ v(g11p)=0.1 v(g11n)=0.1 v(xo11.tail)=0.48 v(xo11.d1n)=0.25 v(xo11.d1p)=0.25
+ v(xo11.ncm)=0.3 v(xo11.cms)={vdd/2} v(xo11.ctail)={vdd/2}
.nodeset v(o12p)={vdd/2} v(o12n)={vdd/2} v(l12p)={vdd/2} v(l12n)={vdd/2}
+ v(g12p)=0.1 v(g12n)=0.1 v(xo12.tail)=0.48 v(xo12.d1n)=0.25 v(xo12.d1p)=0.25
+ v(xo12.ncm)=0.3 v(xo12.cms)={vdd/2} v(xo12.ctail)={vdd/2}
.nodeset v(o21p)={vdd/2} v(o21n)={vdd/2} v(l21p)={vdd/2} v(l21n)={vdd/2}
+ v(g21p)=0.1 v(g21n)=0.1 v(xo21.tail)=0.48 v(xo21.d1n)=0.25 v(xo21.d1p)=0.25
+ v(xo21.ncm)=0.3 v(xo21.cms)={vdd/2} v(xo21.ctail)={vdd/2}
.nodeset v(o22p)={vdd/2} v(o22n)={vdd/2} v(l22p)={vdd/2} v(l22n)={vdd/2}
+ v(g22p)=0.1 v(g22n)=0.1 v(xo22.tail)=0.48 v(xo22.d1n)=0.25 v(xo22.d1p)=0.25
+ v(xo22.ncm)=0.3 v(xo22.cms)={vdd/2} v(xo22.ctail)={vdd/2}

* reference switch drivers at their logic levels
.nodeset v(xl12.xdac.pgate_d)=0 v(xl12.xdac.ngate_d)={vdd} v(xl12.xdac.mid_d)=0
+ v(xl12.xdac.pgate_db)={vdd} v(xl12.xdac.ngate_db)=0
.nodeset v(xl22.xdac.pgate_d)=0 v(xl22.xdac.ngate_d)={vdd} v(xl22.xdac.mid_d)=0
+ v(xl22.xdac.pgate_db)={vdd} v(xl22.xdac.ngate_db)=0
.nodeset v(xl11.xdac.pgate_d)={vdd} v(xl11.xdac.ngate_d)=0 v(xl11.xdac.mid_d)=0
+ v(xl11.xdac.pgate_db)={vdd} v(xl11.xdac.ngate_db)=0
.nodeset v(xl21.xdac.pgate_d)={vdd} v(xl21.xdac.ngate_d)=0 v(xl21.xdac.mid_d)=0
+ v(xl21.xdac.pgate_db)={vdd} v(xl21.xdac.ngate_db)=0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
save all

* operating point
op
let ocm1    = (v(o12p) + v(o12n))/2
let ocm2    = (v(o22p) + v(o22n))/2
let vcmdc   = v(vcm)
let ph1err1 = abs((v(o11p) + v(o11n))/2 - vcmdc)
let ph1err2 = abs((v(o21p) + v(o21n))/2 - vcmdc)
let tail11  = v(vdd) - v(xo11.tail)
let tail12  = v(vdd) - v(xo12.tail)
let tail21  = v(vdd) - v(xo21.tail)
let tail22  = v(vdd) - v(xo22.tail)
let pn11    = v(xo11.tail) - v(xo11.d1n)
let pp11    = v(xo11.tail) - v(xo11.d1p)
let pn12    = v(xo12.tail) - v(xo12.d1n)
let pp12    = v(xo12.tail) - v(xo12.d1p)
let pn21    = v(xo21.tail) - v(xo21.d1n)
let pp21    = v(xo21.tail) - v(xo21.d1p)
let pn22    = v(xo22.tail) - v(xo22.d1n)
let pp22    = v(xo22.tail) - v(xo22.d1p)
compose tails values $&tail11 $&tail12 $&tail21 $&tail22
compose pairs values $&pn11 $&pp11 $&pn12 $&pp12 $&pn21 $&pp21 $&pn22 $&pp22
compose ph1errs values $&ph1err1 $&ph1err2
let ocm1_mv     = ocm1*1000
let ocm2_mv     = ocm2*1000
let ocm1_err_mv = (ocm1 - vcmdc)*1000
let ocm2_err_mv = (ocm2 - vcmdc)*1000
let ocm_ph1_err_mv = vecmax(ph1errs)*1000
let tail_vsd_mv = vecmin(tails)*1000
let pair_vsd_mv = vecmin(pairs)*1000
let vcmi_mv     = v(vcmib)*1000
echo "ocm1_mv = $&ocm1_mv"
echo "ocm2_mv = $&ocm2_mv"
echo "ocm1_err_mv = $&ocm1_err_mv"
echo "ocm2_err_mv = $&ocm2_err_mv"
echo "ocm_ph1_err_mv = $&ocm_ph1_err_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "vcmi_mv = $&vcmi_mv"

* Gain boost cancellation: gm of each cross-coupled device over every
* conductance on its drain, the first-stage output. At 100% the first stage
* has a negative differential conductance and latches.
let kn11 = @n.xo11.xm3x.nsg13_lv_nmos[gm]/(@n.xo11.xm3x.nsg13_lv_nmos[gds]
+ + @n.xo11.xm3.nsg13_lv_nmos[gds] + @n.xo11.xm1.nsg13_lv_pmos[gds])
let kp11 = @n.xo11.xm4x.nsg13_lv_nmos[gm]/(@n.xo11.xm4x.nsg13_lv_nmos[gds]
+ + @n.xo11.xm4.nsg13_lv_nmos[gds] + @n.xo11.xm2.nsg13_lv_pmos[gds])
let kn12 = @n.xo12.xm3x.nsg13_lv_nmos[gm]/(@n.xo12.xm3x.nsg13_lv_nmos[gds]
+ + @n.xo12.xm3.nsg13_lv_nmos[gds] + @n.xo12.xm1.nsg13_lv_pmos[gds])
let kp12 = @n.xo12.xm4x.nsg13_lv_nmos[gm]/(@n.xo12.xm4x.nsg13_lv_nmos[gds]
+ + @n.xo12.xm4.nsg13_lv_nmos[gds] + @n.xo12.xm2.nsg13_lv_pmos[gds])
let kn21 = @n.xo21.xm3x.nsg13_lv_nmos[gm]/(@n.xo21.xm3x.nsg13_lv_nmos[gds]
+ + @n.xo21.xm3.nsg13_lv_nmos[gds] + @n.xo21.xm1.nsg13_lv_pmos[gds])
let kp21 = @n.xo21.xm4x.nsg13_lv_nmos[gm]/(@n.xo21.xm4x.nsg13_lv_nmos[gds]
+ + @n.xo21.xm4.nsg13_lv_nmos[gds] + @n.xo21.xm2.nsg13_lv_pmos[gds])
let kn22 = @n.xo22.xm3x.nsg13_lv_nmos[gm]/(@n.xo22.xm3x.nsg13_lv_nmos[gds]
+ + @n.xo22.xm3.nsg13_lv_nmos[gds] + @n.xo22.xm1.nsg13_lv_pmos[gds])
let kp22 = @n.xo22.xm4x.nsg13_lv_nmos[gm]/(@n.xo22.xm4x.nsg13_lv_nmos[gds]
+ + @n.xo22.xm4.nsg13_lv_nmos[gds] + @n.xo22.xm2.nsg13_lv_pmos[gds])
compose cancels1 values $&kn11 $&kp11 $&kn12 $&kp12
compose cancels2 values $&kn21 $&kp21 $&kn22 $&kp22
let cancel1_pct = 100*vecmax(cancels1)
let cancel2_pct = 100*vecmax(cancels2)
echo "cancel1_pct = $&cancel1_pct"
echo "cancel2_pct = $&cancel2_pct"

* DC gain across the swing
dc vd -1.6 1.6 0.01
let vod1 = v(o12p) - v(o12n)
let vod2 = v(o22p) - v(o22n)
let vid1 = v(g12p) - v(g12n)
let vid2 = v(g22p) - v(g22n)
let gdb1 = db(abs(deriv(vod1))/(abs(deriv(vid1)) + 1e-12))
let gdb2 = db(abs(deriv(vod2))/(abs(deriv(vid2)) + 1e-12))
meas dc vlo1 when vod1=-0.56
meas dc vhi1 when vod1=0.56
meas dc vlo2 when vod2=-0.44
meas dc vhi2 when vod2=0.44
compose ends1 values $&vlo1 $&vhi1
compose ends2 values $&vlo2 $&vhi2
let from1 = vecmin(ends1)
let to1   = vecmax(ends1)
let from2 = vecmin(ends2)
let to2   = vecmax(ends2)
meas dc gain1 min gdb1 from=$&from1 to=$&to1
meas dc gain2 min gdb2 from=$&from2 to=$&to2
compose gains values $&gain1 $&gain2
let gain_db = vecmin(gains)
* Signed DC gain at the operating point: a first stage that latches
* turns it negative, which the magnitude above cannot show.
let sgain1 = deriv(vod1)/deriv(vid1)
let sgain2 = deriv(vod2)/deriv(vid2)
meas dc gain1_vv find sgain1 at=0
meas dc gain2_vv find sgain2 at=0
echo "gain1_db = $&gain1"
echo "gain2_db = $&gain2"
echo "gain_db = $&gain_db"

* run 1: differential voltage injection
alter @vt11p[acmag] = 0.5
alter @vt11n[acmag] = -0.5
alter @vt12p[acmag] = 0.5
alter @vt12n[acmag] = -0.5
alter @vt21p[acmag] = 0.5
alter @vt21n[acmag] = -0.5
alter @vt22p[acmag] = 0.5
alter @vt22n[acmag] = -0.5
ac dec 40 1k 1g

* run 2: differential current injection
alter @vt11p[acmag] = 0
alter @vt11n[acmag] = 0
alter @vt12p[acmag] = 0
alter @vt12n[acmag] = 0
alter @vt21p[acmag] = 0
alter @vt21n[acmag] = 0
alter @vt22p[acmag] = 0
alter @vt22n[acmag] = 0
alter @it11p[acmag] = 0.5
alter @it11n[acmag] = -0.5
alter @it12p[acmag] = 0.5
alter @it12n[acmag] = -0.5
alter @it21p[acmag] = 0.5
alter @it21n[acmag] = -0.5
alter @it22p[acmag] = 0.5
alter @it22n[acmag] = -0.5
ac dec 40 1k 1g

* Middlebrook: Tv, Ti, then T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv11 = -(ac1.v(o11p) - ac1.v(o11n))/(ac1.v(l11p) - ac1.v(l11n))
let tv12 = -(ac1.v(o12p) - ac1.v(o12n))/(ac1.v(l12p) - ac1.v(l12n))
let tv21 = -(ac1.v(o21p) - ac1.v(o21n))/(ac1.v(l21p) - ac1.v(l21n))
let tv22 = -(ac1.v(o22p) - ac1.v(o22n))/(ac1.v(l22p) - ac1.v(l22n))
let id11 = ac2.i(vt11p) - ac2.i(vt11n)
let id12 = ac2.i(vt12p) - ac2.i(vt12n)
let id21 = ac2.i(vt21p) - ac2.i(vt21n)
let id22 = ac2.i(vt22p) - ac2.i(vt22n)
let ti11 = id11/(1 - id11)
let ti12 = id12/(1 - id12)
let ti21 = id21/(1 - id21)
let ti22 = id22/(1 - id22)
let t11 = (tv11*ti11 - 1)/(tv11 + ti11 + 2)
let t12 = (tv12*ti12 - 1)/(tv12 + ti12 + 2)
let t21 = (tv21*ti21 - 1)/(tv21 + ti21 + 2)
let t22 = (tv22*ti22 - 1)/(tv22 + ti22 + 2)

* open-loop gain of OTA 1 under the phase-2 load
let a12 = (ac1.v(o12p) - ac1.v(o12n))/(ac1.v(g12p) - ac1.v(g12n))

let m11 = db(t11)
let m12 = db(t12)
let m21 = db(t21)
let m22 = db(t22)
let ma  = db(a12)
let p11 = 180 + cph(t11)*180/pi
let p12 = 180 + cph(t12)*180/pi
let p21 = 180 + cph(t21)*180/pi
let p22 = 180 + cph(t22)*180/pi

* crossovers and margins
meas ac fc11 when m11=0 fall=1
meas ac fc12 when m12=0 fall=1
meas ac fc21 when m21=0 fall=1
meas ac fc22 when m22=0 fall=1
meas ac fu1  when ma=0 fall=1
meas ac pm11 find p11 at=$&fc11
meas ac pm12 find p12 at=$&fc12
meas ac pm21 find p21 at=$&fc21
meas ac pm22 find p22 at=$&fc22

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

compose margins1 values $&pm11 $&pm12
compose margins2 values $&pm21 $&pm22
let pm1_deg    = vecmin(margins1)
let pm2_deg    = vecmin(margins2)
let ugf_mhz    = fu1/1e6
let xover1_mhz = fc12/1e6
let xover2_mhz = fc22/1e6

echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
echo "pm1_phase1_deg = $&pm11"
echo "pm1_phase2_deg = $&pm12"
echo "pm2_phase1_deg = $&pm21"
echo "pm2_phase2_deg = $&pm22"
echo "ugf_mhz = $&ugf_mhz"
echo "xover1_mhz = $&xover1_mhz"
echo "xover2_mhz = $&xover2_mhz"
.endc

.end
