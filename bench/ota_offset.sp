OTA 1 input offset in the integrator feedback
* ==============================================================================
* ota_offset.sp   OTA 1 input-referred offset, one mismatch sample
* ==============================================================================

.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/wires.spice

.option method=gear reltol=1e-4 itl1=1000 itl2=200

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

VDD   vdd 0 {vdd}
VCMS  vcms 0 {vdd/2}
RCM   vcms vcm 100
CCM   vcm 0 1n

IB    0 ib 10u
RB    ib 0 10meg
XB    ib iota1 iota2 iquant vcmi vdd 0  bias
XQ2   iota2 iota2 vdd vdd  sg13_lv_pmos w=16u l=2u ng=4
XQQ   iquant iquant vdd vdd  sg13_lv_pmos w=2u l=1u

* ------------------------------------------------------------------------------
* Integrator 1 in phase 1, inputs at VCM
* ------------------------------------------------------------------------------

XOTA  vgp vgn outp outn vcm iota1 vdd 0  ota

XCFP  vgn outp cap_cmim w=63.19u l=63.19u
XCFN  vgp outn cap_cmim w=63.19u l=63.19u
XCSP  rpp lpp  cap_cmim w=36.46u l=36.46u
XCSN  rpn lpn  cap_cmim w=36.46u l=36.46u
XMRP1 rpp vdd vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRN1 rpn vdd vcmi vss  sg13_lv_nmos w=2u l=0.13u
XMRP2 rpp 0   vgn  0    sg13_lv_nmos w=2u l=0.13u
XMRN2 rpn 0   vgp  0    sg13_lv_nmos w=2u l=0.13u
RINP  lpp vcm 1k
RINN  lpn vcm 1k
VSS   vss 0 0
XWGP  vgp 0    wire_plate
XWGN  vgn 0    wire_plate
XWOP  outp 0   wire_output
XWON  outn 0   wire_output

* The virtual grounds float at DC, so 1 Gohm from each output and 1 Gohm to
* 2 VCMI - VCM close the loop and hold the inputs at VCMI. The input
* difference is then the offset to within the output difference over the DC
* gain, a few microvolts.
BVB   vb 0 v=2*v(vcmi)-v(vcm)
RDA   outp vgn 1g
RDB   vgn  vb  1g
RDC   outn vgp 1g
RDD   vgp  vb  1g

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)=0.1 v(vgn)=0.1
+ v(xota.tail)=0.48 v(xota.d1n)=0.25 v(xota.d1p)=0.25 v(xota.ncm)=0.3
+ v(xota.cms)={vdd/2} v(xota.ctail)={vdd/2}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* offset_mv is the differential input, inp minus inn, at which the
* differential output is zero. ocm_abs_mv is the output common mode off VCM
* in either direction, so a row over the samples holds the worst of them.
.control
set num_threads=1
op
let offset_mv = (v(vgp) - v(vgn))*1000
let out_diff_mv = (v(outp) - v(outn))*1000
let ocm_err_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
let ocm_abs_mv = abs(ocm_err_mv)
echo "offset_mv = $&offset_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "ocm_err_mv = $&ocm_err_mv"
echo "ocm_abs_mv = $&ocm_abs_mv"
.endc

.end
