Ampwell quantiser bench
* ==============================================================================
* quantiser.sp   resolve time, sign, well current and junction bias
* ==============================================================================

.include ../ip/quantiser.spice
.include ../ip/qlatch.spice

.include quantiser_fixture.spice
.include quantiser_resolve.spice

.control
* ------------------------------------------------------------------------------
* Sign at 10 mV
* ------------------------------------------------------------------------------

* Decisions +10, +10, -10, -10 and +10 mV, judged from the second on
let p10 = 0.01
let n10 = -0.01
alterparam s1 = $&p10
alterparam s2 = $&p10
alterparam s3 = $&n10
alterparam s4 = $&n10
alterparam s5 = $&p10
reset
* 2 ns largest step: only the sign of each decision is read
tran 0.2n 2148n 0 2n
let dq = v(outp) - v(outn)
let errors = 0
let k = 2
set k = "$&k"
while $k < 6
  let tend = $k*tper + thalf - 2e-9
  meas tran y find dq at=$&tend
  if $k = 3 | $k = 4
    let want = -1
  else
    let want = 1
  end
  if y*want <= 0
    let errors = errors + 1
    echo "wrong sign at 10 mV, decision $k"
  end
  let k = $k + 1
  set k = "$&k"
end
echo "sign_errors = $&errors"
destroy all

* ------------------------------------------------------------------------------
* Well current and junction bias
* ------------------------------------------------------------------------------

* Four decisions at +10 mV, then four at -10 mV. Each average spans one whole
* cycle that starts after an input step and holds one decision throughout.
alterparam s1 = $&p10
alterparam s2 = $&p10
alterparam s3 = $&p10
alterparam s4 = $&p10
alterparam s5 = $&n10
alterparam s6 = $&n10
alterparam s7 = $&n10
alterparam s8 = $&n10
reset
tran 0.2n 3320n
let t0 = 2.5*tper + 40e-9
let t1 = t0 + tper
meas tran ip_pos avg i(vip) from=$&t0 to=$&t1
meas tran in_pos avg i(vin) from=$&t0 to=$&t1
meas tran idd_pos avg i(vdd) from=$&t0 to=$&t1
let t2 = 6.5*tper + 40e-9
let t3 = t2 + tper
meas tran ip_neg avg i(vip) from=$&t2 to=$&t3
meas tran in_neg avg i(vin) from=$&t2 to=$&t3
meas tran idd_neg avg i(vdd) from=$&t2 to=$&t3
let well = abs(ip_pos)
if abs(in_pos) > well
  let well = abs(in_pos)
end
if abs(ip_neg) > well
  let well = abs(ip_neg)
end
if abs(in_neg) > well
  let well = abs(in_neg)
end
let well_na = 1e9*well
echo "well_na = $&well_na"
let supply_ua = -1e6*(idd_pos + idd_neg)/2
echo "supply_ua = $&supply_ua"

* Forward bias from the first reset phase on: source and drains of each input
* device, and the substrate, against that device's well.
let ts = thalf
let te = 8.5*tper
let fs_p = v(xq.tail) - v(inp)
let fs_n = v(xq.tail) - v(inn)
let fd_p = v(xq.dn) - v(inp)
let fd_n = v(xq.dp) - v(inn)
let fb_p = 0 - v(inp)
let fb_n = 0 - v(inn)
meas tran f1 max fs_p from=$&ts to=$&te
meas tran f2 max fs_n from=$&ts to=$&te
meas tran f3 max fd_p from=$&ts to=$&te
meas tran f4 max fd_n from=$&ts to=$&te
meas tran f5 max fb_p from=$&ts to=$&te
meas tran f6 max fb_n from=$&ts to=$&te
let fw = f1
if f2 > fw
  let fw = f2
end
if f3 > fw
  let fw = f3
end
if f4 > fw
  let fw = f4
end
if f5 > fw
  let fw = f5
end
if f6 > fw
  let fw = f6
end
let forward_mv = 1000*fw
echo "forward_mv = $&forward_mv"
.endc

.end
