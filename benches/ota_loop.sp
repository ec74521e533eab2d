letsample ota_loop: loop gain of the ls_ota buffer into its load, Tian's method
* ls_ota in its unity-gain loop, biased by ls_bias, out loaded by the ADC's 2 pF (kit MIM)
* and by ls_testgate towards the test line with the tester's 50 pF. The loop is broken at
* inn by vi (0 V, in series from out to inn); ii injects current into inn. Two .ac runs
* (vi ac 1, then ii ac 1) give the loop gain T by Tian's formula, with vp = v(inn) and
* ip = i(vi):  T = -1 / (1 - 1 / (2 (ip1 vp2 - vp1 ip2) + vp1 + ip2)).
* Four cases: out at 0.2 and 0.6 V (set by the DC at inp), test gate off and on.
* Figures: pm_deg and ugf_mhz, four each (0.2 off, 0.6 off, 0.2 on, 0.6 on). A case with no
* unity-gain crossing ends the run with status 1, so that it fails rather than goes unjudged.

vdd vdd 0 {vdd}
vpd pdi 0 0
rpd pdi pd 100
xbias pd pbias vdd 0 ls_bias
xdut inp inn out pbias pd vdd 0 ls_ota
vi inn out dc 0 ac 0
ii 0 inn dc 0 ac 0
* ADC input: 2 pF of kit MIM (two 1 pF units stand for it)
xcadc1 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcadc2 out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
* test gate: en through 100 Ohm (0 V, or vdd), the tester's 50 pF on the test line
ven eni 0 dc 0
ren eni en 100
xtg out tline en vdd 0 ls_testgate
ctester tline 0 50p
vin ini 0 dc 0.2
rin ini inp 50

.control
set wr_singlescale
set wr_vecnames
save inn out vi#branch vdd
op
let vddv = v(vdd)
set vddval = $&vddv
foreach gon 0 1
  foreach vv 0.2 0.6
    alter vin dc = $vv
    if $gon > 0
      alter ven dc = $vddval
    else
      alter ven dc = 0
    end
    alter vi ac = 1
    alter ii ac = 0
    ac dec 40 10 2g
    set p1 = $curplot
    alter vi ac = 0
    alter ii ac = 1
    ac dec 40 10 2g
    let ip1 = {$p1}.vi#branch
    let vp1 = {$p1}.v(inn)
    let ip2 = vi#branch
    let vp2 = v(inn)
    let tl = -1/(1-1/(2*(ip1*vp2-vp1*ip2)+vp1+ip2))
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    set fn = loop_gain_{$gon}_{$vv}.txt
    wrdata $fn tdb tph
    let fu = -1
    let phu = -1e30
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph at=fu
    if (fu > 0) & (phu > -1e29)
      let pm = 180+phu
      let ugf = fu/1e6
      echo "case: out $vv V, test gate on = $gon"
      echo "pm_deg = $&pm"
      echo "ugf_mhz = $&ugf"
    else
      echo "error: out $vv V, test gate on = $gon: no unity-gain crossing found"
      quit 1
    end
  end
end
.endc
.end
