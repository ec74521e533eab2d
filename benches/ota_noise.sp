letsample ota_noise: output noise of ls_ota
* select the sparse solver, because KLU gives wrong .noise results
.options sparse

* bias the buffer in unity gain, the ADC's 2 pF directly on out
vdd vdd 0 {vdd}
vpd pdi 0 0
rpd pdi pd 100
xbias pd pbias vdd 0 ls_bias
xdut inp fb fb out pbias pd vdd 0 ls_ota
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
* hold the test gate off towards the tester
ven eni 0 dc 0
ren eni en 100
xtg fb tline en vdd 0 ls_testgate
ctester tline 0 50p
* drive inp from a noiseless source
vin inp 0 dc 0.4 ac 1

* resistor check: 20 kOhm of res_high_po on 1 pF of MIM, beside a plain resistor on the same MIM;
* both must give kT/C
vchk chk_s 0 dc 0 ac 1
xrchk chk_s chk 0 sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
xcchk chk 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
vref ref_s 0 dc 0 ac 1
rref ref_s ref 20k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

.control
* check that the poly resistors make noise
set nchk = -1
set nref = -1
destroy all
noise v(chk) vchk dec 20 1k 100g
set nchk = $&onoise_total
destroy all
noise v(ref) vref dec 20 1k 100g
set nref = $&onoise_total
let ratio = $nchk/$nref
if (ratio > 0.9) & (ratio < 1.1)
  echo "rnoise_ratio = $&ratio"
else
  echo "error: res_high_po gives $&ratio of a plain resistor's noise on the same capacitor"
  quit 1
end

* integrate the output noise at three input levels
* The band runs from 10 kHz (one bin of a 1,024-sample record at 10 MS/s) to 100 GHz. ngspice has
* no periodic noise analysis, so each figure is an estimate from .noise.
foreach vv 0.2 0.4 0.6
  alter vin dc = $vv
  destroy all
  noise v(out) vin dec 20 10k 100g
  let nuv = -1
  let nuv = onoise_total*1e6
  if nuv > 0
    echo "case: inp at $vv V (estimate from .noise)"
    echo "noise_uv = $&nuv"
  else
    echo "error: no noise figure at $vv V"
    quit 1
  end
end
.endc
.end
