blk_testgate: on-resistance and off leakage of ls_testgate
* On: en = 1, a at 0.2 V and at 0.6 V, b drawn 10 mV below a; ron_ohm = (v(a) - v(b)) / i, twice.
* Off: en = 0, a at 0.2 and 0.6 V, b at 0 and at vdd; ileak_na = the larger of the currents that
* the open gate takes from a and puts into b, four times. All from one transient, read at its end.
* The corner sets supply and temperature.

.param vdd_b={vdd}
vdd vdd 0 {vdd}

* enable: on for the first two gates, rising at 10 ns (100 Ohm, 0.2 ns edges); off for the rest
ven ens 0 pwl(0 0 10n 0 10.2n {vdd})
ren ens en 100
voff offs 0 0
roff offs enoff 100

* on-resistance, a = 0.2 V and 0.6 V; each side through 50 Ohm, with a meter in series with b
va1 a1s 0 0.2
ra1 a1s a1 50
xt1 a1 b1 en vdd 0 ls_testgate
rb1 b1 b1m 50
vb1 b1m 0 0.19
va2 a2s 0 0.6
ra2 a2s a2 50
xt2 a2 b2 en vdd 0 ls_testgate
rb2 b2 b2m 50
vb2 b2m 0 0.59

* off leakage: a through 50 Ohm (meter va*), b through 50 Ohm (meter vb*)
va3 a3s 0 0.2
ra3 a3s a3 50
xt3 a3 b3 enoff vdd 0 ls_testgate
rb3 b3 b3m 50
vb3 b3m 0 0
va4 a4s 0 0.2
ra4 a4s a4 50
xt4 a4 b4 enoff vdd 0 ls_testgate
rb4 b4 b4m 50
vb4 b4m 0 {vdd_b}
va5 a5s 0 0.6
ra5 a5s a5 50
xt5 a5 b5 enoff vdd 0 ls_testgate
rb5 b5 b5m 50
vb5 b5m 0 0
va6 a6s 0 0.6
ra6 a6s a6 50
xt6 a6 b6 enoff vdd 0 ls_testgate
rb6 b6 b6m 50
vb6 b6m 0 {vdd_b}

.control
save a1 b1 a2 b2 vb1#branch vb2#branch va3#branch vb3#branch va4#branch vb4#branch va5#branch vb5#branch va6#branch vb6#branch
set fail = 0
tran 0.1n 200n
* means over the last 50 ns
let d1 = v(a1) - v(b1)
let d2 = v(a2) - v(b2)
let ib1 = 0
let ib2 = 0
let vd1 = 0
let vd2 = 0
meas tran ib1 avg vb1#branch from=150n to=200n
meas tran ib2 avg vb2#branch from=150n to=200n
meas tran vd1 avg d1 from=150n to=200n
meas tran vd2 avg d2 from=150n to=200n
if ib1 > 0 & ib2 > 0 & vd1 > 0 & vd2 > 0
  let r1 = vd1 / ib1
  let r2 = vd2 / ib2
  echo "ron_ohm = $&r1"
  echo "ron_ohm = $&r2"
else
  echo "error: no current through the closed gate"
  set fail = 1
end
* off: the larger of |i(a)| and |i(b)| for each of the four cases
let ia3 = 1
let ib3 = 1
let ia4 = 1
let ib4 = 1
let ia5 = 1
let ib5 = 1
let ia6 = 1
let ib6 = 1
meas tran ia3 avg va3#branch from=150n to=200n
meas tran ib3 avg vb3#branch from=150n to=200n
meas tran ia4 avg va4#branch from=150n to=200n
meas tran ib4 avg vb4#branch from=150n to=200n
meas tran ia5 avg va5#branch from=150n to=200n
meas tran ib5 avg vb5#branch from=150n to=200n
meas tran ia6 avg va6#branch from=150n to=200n
meas tran ib6 avg vb6#branch from=150n to=200n
let ia = abs(vector(4))
let ib = abs(vector(4))
let ia[0] = abs(ia3)
let ia[1] = abs(ia4)
let ia[2] = abs(ia5)
let ia[3] = abs(ia6)
let ib[0] = abs(ib3)
let ib[1] = abs(ib4)
let ib[2] = abs(ib5)
let ib[3] = abs(ib6)
let k = 0
while k < 4
  if ia[k] < 1 & ib[k] < 1
    let il = ia[k] * 1e9
    if ib[k] > ia[k]
      let il = ib[k] * 1e9
    end
    echo "ileak_na = $&il"
  else
    echo "error: leakage not measured"
    set fail = 1
  end
  let k = k + 1
end
if $fail = 1
  quit 1
end
.endc
.end
