letsample ota_pd: ls_ota in power-down

* raise pd at 1 us through 100 Ohm
vdd vdd 0 {vdd}
vpd pdi 0 pwl(0 0 1u 0 1.0002u {vdd})
rpd pdi pd 100
* load the buffer as in the chain
xbias pd pbias vdd 0 ls_bias
xdut inp fb fb out pbias pd vdd 0 ls_ota
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
ven eni 0 0
ren eni en 100
xtg fb tline en vdd 0 ls_testgate
ctester tline 0 50p
* hold inp at 0.6 V through 50 Ohm, where out has furthest to fall
vin ini 0 0.6
rin ini inp 50

.control
save out xdut.tail pd
tran 1n 4u

* active before pd
let out_on = -1
meas tran out_on avg v(out) from=0.8u to=0.95u
if abs(out_on - 0.6) > 0.01
  echo "error: out was $&out_on V before power-down, not 0.6 V"
  quit 1
end

* levels in power-down
let outpd = -1
let tailpd = -1
let outabs = abs(v(out))
let tailabs = abs(v(xdut.tail))
meas tran outpd max outabs from=3u to=4u
meas tran tailpd max tailabs from=3u to=4u
if (outpd >= 0) & (tailpd >= 0)
  let outmv = outpd*1000
  let tailmv = tailpd*1000
  echo "out_pd_mv = $&outmv"
  echo "tail_pd_mv = $&tailmv"
else
  echo "error: a power-down level could not be measured"
  quit 1
end
.endc
.end
