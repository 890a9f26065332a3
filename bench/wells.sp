* wells: the kit's n-well junction against the estimates held in the blocks

* The blocks cannot hold the kit's ddnwpsub diode, so each enters its well
* junctions as a fixed capacitance, and the drawn quantiser's input wells are
* entered where the quantiser is instantiated. This bench measures the diode
* at every well size and bias that these estimates assume, and the largest
* leakage.

.param bias={vdd/2}

VQ   quant  0  dc {bias} ac 1
VT   tail   0  dc 0.5    ac 1
VC   cmfb   0  dc {bias} ac 1
VB   boot   0  dc 1.5    ac 1

* the quantiser's two drawn wells per input, 7.68 um x 2.97 um each
XDQ1 quant  0  ddnwpsub w=7.68u l=2.97u
XDQ2 quant  0  ddnwpsub w=7.68u l=2.97u
XDT  tail   0  ddnwpsub w=65u  l=14u
XDC  cmfb   0  ddnwpsub w=14u  l=8.4u
XDB  boot   0  ddnwpsub w=4u   l=3u

.control
set num_threads=1
ac lin 1 1meg 1meg
let quant_ff = -imag(i(vq))/(2*pi*1meg)*1e15
let tail_ff  = -imag(i(vt))/(2*pi*1meg)*1e15
let cmfb_ff  = -imag(i(vc))/(2*pi*1meg)*1e15
let boot_ff  = -imag(i(vb))/(2*pi*1meg)*1e15
print quant_ff tail_ff cmfb_ff boot_ff

* estimates held beside the quantiser, and in ota and bootsw
let errors = vector(4)
let errors[0] = abs(29/quant_ff - 1)*100
let errors[1] = abs(113/tail_ff - 1)*100
let errors[2] = abs(29/cmfb_ff - 1)*100
let errors[3] = abs(9/boot_ff - 1)*100
let estimate_error_pct = vecmax(errors)
print estimate_error_pct

* leakage at the top of the quantiser's input range
alterparam bias=0.8
reset
op
let leak_pa = (abs(i(vq)) + abs(i(vc)) + abs(i(vt)))*1e12
print leak_pa
.endc

.end
