OTA characterisation for the model
* ==============================================================================
* ota.sp   OTA gain over the swing, unity gain, slew and noise
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/wires.spice

.option method=gear reltol=1e-4 itl1=1000 itl2=200

* ------------------------------------------------------------------------------
* Integrator loads in phase 2
* ------------------------------------------------------------------------------

* Cs between the references and the virtual grounds, D = 1, the input and
* test switches open, the output into open switches of the next stage.
.subckt load_phase2 vgp vgn lp ln vcmi vcm vrefp vrefn vdd vss cs_w=1u cs_l=1u cf_w=1u cf_l=1u
XCFP  vgn lp   cap_cmim w={cf_w} l={cf_l}
XCFN  vgp ln   cap_cmim w={cf_w} l={cf_l}
XCSP  rpp lpp  cap_cmim w={cs_w} l={cs_l}
XCSN  rpn lpn  cap_cmim w={cs_w} l={cs_l}
XMRP1 rpp vss vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRN1 rpn vss vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRP2 rpp vdd vgn  vss  sg13_lv_nmos w=2u l=0.13u
XMRN2 rpn vdd vgp  vss  sg13_lv_nmos w=2u l=0.13u
XDAC  vdd vss vdd vrefp vrefn lpp lpn vdd vss  dacsw
XSIP  vcm lpp vss vdd vdd vss  bootsw
XSIN  vcm lpn vss vdd vdd vss  bootsw
XS2P  lp  s2p vss vdd vdd vss  bootsw
XS2N  ln  s2n vss vdd vdd vss  bootsw
RS2P  s2p vrefp 3k
RS2N  s2n vrefn 3k
XWLP  lpp vss  wire_plate
XWLN  lpn vss  wire_plate
XWGP  vgp vss  wire_plate
XWGN  vgn vss  wire_plate
XWOP  lp  vss  wire_output
XWON  ln  vss  wire_output
.ends load_phase2

* integrator stepped through its sampling plates, phase-2 switches closed
.subckt load_step vgp vgn lp ln sp sn vdd vss cs_w=1u cs_l=1u cf_w=1u cf_l=1u
XCFP  vgn lp   cap_cmim w={cf_w} l={cf_l}
XCFN  vgp ln   cap_cmim w={cf_w} l={cf_l}
XCSP  rpp lpp  cap_cmim w={cs_w} l={cs_l}
XCSN  rpn lpn  cap_cmim w={cs_w} l={cs_l}
XMRP2 rpp vdd vgn  vss  sg13_lv_nmos w=2u l=0.13u
XMRN2 rpn vdd vgp  vss  sg13_lv_nmos w=2u l=0.13u
RSP   sp  lpp  1k
RSN   sn  lpn  1k
XWLP  lpp vss  wire_plate
XWLN  lpn vss  wire_plate
XWGP  vgp vss  wire_plate
XWGN  vgn vss  wire_plate
XWOP  lp  vss  wire_output
XWON  ln  vss  wire_output
.ends load_step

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

* one bias block for the loaded copies, one for the stepped copies, one for
* the noise copy, each with its other outputs on diode loads
IBA   0 iba 10u
RBA   iba 0 10meg
XBA   iba ib1a ib2a iqa vcmia vdd 0  bias
XQA   iqa iqa vdd vdd  sg13_lv_pmos w=2u l=1u
IBB   0 ibb 10u
RBB   ibb 0 10meg
XBB   ibb ib1b ib2b iqb vcmib vdd 0  bias
XQB   iqb iqb vdd vdd  sg13_lv_pmos w=2u l=1u
IBC   0 ibc 10u
RBC   ibc 0 10meg
XBC   ibc ib1c ib2c iqc vcmic vdd 0  bias
XQC2  ib2c ib2c vdd vdd  sg13_lv_pmos w=16u l=2u ng=4
XQC   iqc iqc vdd vdd  sg13_lv_pmos w=2u l=1u

* DC feedback base levels, 2 VCMI - VCM, split by VD for the gain sweep
VD    vd 0 0
BVPA  vbpa 0 v=2*v(vcmia)-v(vcm)+v(vd)/2
BVNA  vbna 0 v=2*v(vcmia)-v(vcm)-v(vd)/2
BVB   vbb  0 v=2*v(vcmib)-v(vcm)
BVC   vbc  0 v=2*v(vcmic)-v(vcm)

* ------------------------------------------------------------------------------
* Both OTAs under their phase-2 loads
* ------------------------------------------------------------------------------

* The virtual grounds float at DC, so 1 Gohm from each output to the other
* side's input and 1 Gohm to the base level close the loop and hold the
* inputs at VCMI. VD walks the outputs across the swing. VT breaks the loop
* at the outputs for the open-loop gain.
XO1   g1p g1n o1p o1n vcm ib1a vdd 0  ota
VT1P  l1p o1p dc 0 ac 0
VT1N  l1n o1n dc 0 ac 0
XL1   g1p g1n l1p l1n vcmia vcm vrefp vrefn vdd 0  load_phase2 cs_w=@CS1_W@ cs_l=@CS1_L@ cf_w=@CF1_W@ cf_l=@CF1_L@
RD1A  l1p g1n 1g
RD1B  g1n vbna 1g
RD1C  l1n g1p 1g
RD1D  g1p vbpa 1g

XO2   g2p g2n o2p o2n vcm ib2a vdd 0  ota
VT2P  l2p o2p dc 0 ac 0
VT2N  l2n o2n dc 0 ac 0
XL2   g2p g2n l2p l2n vcmia vcm vrefp vrefn vdd 0  load_phase2 cs_w=@CS2_W@ cs_l=@CS2_L@ cf_w=@CF2_W@ cf_l=@CF2_L@
RD2A  l2p g2n 1g
RD2B  g2n vbna 1g
RD2C  l2n g2p 1g
RD2D  g2p vbpa 1g

* ------------------------------------------------------------------------------
* Both OTAs stepped for the slew rate
* ------------------------------------------------------------------------------

* The sampling plates step from one reference to the other at 20 ns and back
* at 220 ns, the largest step of a phase 2: 0.333 V at OTA 1's outputs and
* 0.5 V at OTA 2's.
VSP   sps 0 pwl(0 {vdd/2+0.25} 20n {vdd/2+0.25} 21n {vdd/2-0.25} 220n {vdd/2-0.25} 221n {vdd/2+0.25})
VSN   sns 0 pwl(0 {vdd/2-0.25} 20n {vdd/2-0.25} 21n {vdd/2+0.25} 220n {vdd/2+0.25} 221n {vdd/2-0.25})

XS1   h1p h1n s1p s1n vcm ib1b vdd 0  ota
XK1   h1p h1n s1p s1n sps sns vdd 0  load_step cs_w=@CS1_W@ cs_l=@CS1_L@ cf_w=@CF1_W@ cf_l=@CF1_L@
RK1A  s1p h1n 1g
RK1B  h1n vbb 1g
RK1C  s1n h1p 1g
RK1D  h1p vbb 1g

XS2   h2p h2n s2p s2n vcm ib2b vdd 0  ota
XK2   h2p h2n s2p s2n sps sns vdd 0  load_step cs_w=@CS2_W@ cs_l=@CS2_L@ cf_w=@CF2_W@ cf_l=@CF2_L@
RK2A  s2p h2n 1g
RK2B  h2n vbb 1g
RK2C  s2n h2p 1g
RK2D  h2p vbb 1g

* ------------------------------------------------------------------------------
* OTA 1 in its integrator feedback, phase 1, for .noise
* ------------------------------------------------------------------------------

* VN in series with the positive input is the noise input. The summing
* nodes are held by silent 100 kohm resistors from the outputs and to the
* base level, so the run gives the OTA's input voltage noise alone: a noise
* current into a floating summing node would read as a voltage rising with
* 1/f here, where the switched loop takes it as charge per clock.
XN    nip nin nop non vcm ib1c vdd 0  ota
VN    nip nipx dc 0 ac 1
XNCFP nin nop  cap_cmim w=@CF1_W@ l=@CF1_L@
XNCFN nipx non cap_cmim w=@CF1_W@ l=@CF1_L@
XNCSP nrp nlp  cap_cmim w=@CS1_W@ l=@CS1_L@
XNCSN nrn nln  cap_cmim w=@CS1_W@ l=@CS1_L@
XNRP1 nrp vdd vcmic 0  sg13_lv_nmos w=2u l=0.13u
XNRN1 nrn vdd vcmic 0  sg13_lv_nmos w=2u l=0.13u
XNRP2 nrp 0   nin   0  sg13_lv_nmos w=2u l=0.13u
XNRN2 nrn 0   nipx  0  sg13_lv_nmos w=2u l=0.13u
RNIP  nlp vcm 1k
RNIN  nln vcm 1k
XNWGP nipx 0   wire_plate
XNWGN nin  0   wire_plate
XNWOP nop  0   wire_output
XNWON non  0   wire_output
RNA   nop  nin  100k noisy=0
RNB   nin  vbc  100k noisy=0
RNC   non  nipx 100k noisy=0
RND   nipx vbc  100k noisy=0

* ------------------------------------------------------------------------------
* Capacitor probes
* ------------------------------------------------------------------------------

VC1S  c1s 0 dc 0 ac 1
XC1S  c1s 0 cap_cmim w=@CS1_W@ l=@CS1_L@
VC1F  c1f 0 dc 0 ac 1
XC1F  c1f 0 cap_cmim w=@CF1_W@ l=@CF1_L@
VC2S  c2s 0 dc 0 ac 1
XC2S  c2s 0 cap_cmim w=@CS2_W@ l=@CS2_L@
VC2F  c2f 0 dc 0 ac 1
XC2F  c2f 0 cap_cmim w=@CF2_W@ l=@CF2_L@

* ------------------------------------------------------------------------------
* rppd noise probe
* ------------------------------------------------------------------------------

* The OTA's sense resistor geometry against an ideal resistor of about the
* same value. A silent rppd would give 0.71 of the noise expected from both.
VPR   rpa 0 dc 0.1 ac 1
XPR   rpa rpb 0 rppd w=0.5u l=80u b=9
RPR   rpb 0 400k

.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(l1p)={vdd/2} v(l1n)={vdd/2}
+ v(g1p)=0.1 v(g1n)=0.1 v(xo1.tail)=0.48 v(xo1.d1n)=0.25 v(xo1.d1p)=0.25
+ v(xo1.ncm)=0.3 v(xo1.cms)={vdd/2} v(xo1.ctail)={vdd/2}
.nodeset v(o2p)={vdd/2} v(o2n)={vdd/2} v(l2p)={vdd/2} v(l2n)={vdd/2}
+ v(g2p)=0.1 v(g2n)=0.1 v(xo2.tail)=0.48 v(xo2.d1n)=0.25 v(xo2.d1p)=0.25
+ v(xo2.ncm)=0.3 v(xo2.cms)={vdd/2} v(xo2.ctail)={vdd/2}
.nodeset v(s1p)={vdd/2} v(s1n)={vdd/2} v(h1p)=0.1 v(h1n)=0.1
+ v(xs1.tail)=0.48 v(xs1.d1n)=0.25 v(xs1.d1p)=0.25 v(xs1.ncm)=0.3 v(xs1.cms)={vdd/2}
.nodeset v(s2p)={vdd/2} v(s2n)={vdd/2} v(h2p)=0.1 v(h2n)=0.1
+ v(xs2.tail)=0.48 v(xs2.d1n)=0.25 v(xs2.d1p)=0.25 v(xs2.ncm)=0.3 v(xs2.cms)={vdd/2}
.nodeset v(nop)={vdd/2} v(non)={vdd/2} v(nip)=0.1 v(nin)=0.1
+ v(xn.tail)=0.48 v(xn.d1n)=0.25 v(xn.d1p)=0.25 v(xn.ncm)=0.3 v(xn.cms)={vdd/2}
.nodeset v(xl1.xdac.pgate_d)=0 v(xl1.xdac.ngate_d)={vdd} v(xl1.xdac.mid_d)=0
+ v(xl1.xdac.pgate_db)={vdd} v(xl1.xdac.ngate_db)=0
.nodeset v(xl2.xdac.pgate_d)=0 v(xl2.xdac.ngate_d)={vdd} v(xl2.xdac.mid_d)=0
+ v(xl2.xdac.pgate_db)={vdd} v(xl2.xdac.ngate_db)=0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all

* gain over the swing
dc vd -1.6 1.6 0.01
let vod1 = v(o1p) - v(o1n)
let vid1 = v(g1p) - v(g1n)
let vod2 = v(o2p) - v(o2n)
let vid2 = v(g2p) - v(g2n)
let out1p = v(o1p)
let out1n = v(o1n)
let out2p = v(o2p)
let out2n = v(o2n)
wrdata ota_dc.txt vod1 vid1 vod2 vid2 out1p out1n out2p out2n

* unity gain under the phase-2 loads
alter @vt1p[acmag] = 0.5
alter @vt1n[acmag] = -0.5
alter @vt2p[acmag] = 0.5
alter @vt2n[acmag] = -0.5
ac dec 40 10k 1g
let a1 = (v(o1p) - v(o1n))/(v(g1p) - v(g1n))
let a2 = (v(o2p) - v(o2n))/(v(g2p) - v(g2n))
let m1 = db(a1)
let m2 = db(a2)
meas ac fu1 when m1=0 fall=1
meas ac fu2 when m2=0 fall=1
let ota1_ugf_mhz = fu1/1e6
let ota2_ugf_mhz = fu2/1e6
echo "ota1_ugf_mhz = $&ota1_ugf_mhz"
echo "ota2_ugf_mhz = $&ota2_ugf_mhz"

* capacitors at 1 MHz
let c1s = abs(imag(i(vc1s)))/(2*pi*frequency)*1e15
let c1f = abs(imag(i(vc1f)))/(2*pi*frequency)*1e15
let c2s = abs(imag(i(vc2s)))/(2*pi*frequency)*1e15
let c2f = abs(imag(i(vc2f)))/(2*pi*frequency)*1e15
meas ac cs1_ff find c1s at=1e6
meas ac cf1_ff find c1f at=1e6
meas ac cs2_ff find c2s at=1e6
meas ac cf2_ff find c2f at=1e6
echo "cs1_ff = $&cs1_ff"
echo "cf1_ff = $&cf1_ff"
echo "cs2_ff = $&cs2_ff"
echo "cf2_ff = $&cf2_ff"

* slew rate, read from the steps
tran 0.1n 420n 0 0.5n
rusage traniter
let w1 = v(s1p) - v(s1n)
let w2 = v(s2p) - v(s2n)
wrdata ota_step.txt w1 w2

* rppd probe, then OTA 1 input noise
noise v(rpb) VPR dec 5 1k 100k
setplot noise1
let rppd_noise = 1e9*mean(onoise_spectrum)
echo "rppd_noise_nv = $&rppd_noise"
op
let rppd_ohm = (v(rpa) - v(rpb))/(v(rpb)/400e3)
echo "rppd_ohm = $&rppd_ohm"
noise v(nop, non) VN dec 20 10 100meg
setplot noise3
wrdata ota_noise.txt inoise_spectrum onoise_spectrum
rusage all
.endc

.end
