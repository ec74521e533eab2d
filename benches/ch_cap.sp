ch_cap: capacitance of the hold capacitor from hold to vss
* A step from 0 to {vdd} with a 1 ns edge charges hold through 10 kOhm. Once the edge is over, the
* charge is a single exponential, so C = (t90 - t50) / (R ln 5) from the 50 % and 90 % crossings
* (at about 14 ns and 46 ns, well after the edge). The MIM's own series resistance (a few Ohm) is
* negligible against 10 kOhm.

vdd vdd 0 {vdd}
vstep src 0 pwl(0 0 1n 0 2n {vdd})
rsrc src hold 10k
xch hold 0 ls_holdcap

.save v(hold) v(vdd)

.control
tran 20p 120n
let bad = 1e30
let t50 = bad
let t90 = bad
let frac = v(hold) / v(vdd)
meas tran t50 when frac=0.5 rise=1
meas tran t90 when frac=0.9 rise=1
if t50 < bad and t90 < bad
  let c_pf = (t90 - t50) / (10k * ln(5)) * 1e12
  echo "c_pf = $&c_pf"
else
  echo "error: a crossing of hold was not found"
  quit 1
end
.endc
.end
