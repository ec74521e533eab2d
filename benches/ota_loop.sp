letsample ota_loop: loop gain of ls_ota

* bias the buffer in its unity-gain loop
vdd vdd 0 {vdd}
vpd pdi 0 0
rpd pdi pd 100
xbias pd pbias vdd 0 ls_bias
xdut inp inn fb out pbias pd vdd 0 ls_ota
* break the loop at inn: vi in series from fb, ii into inn (Tian's method)
vi inn fb dc 0 ac 0
ii 0 inn dc 0 ac 0
* out's load, after RISO: two kit MIM units, 22.2 um for the ADC's 2 pF
.param wload1=22.2 wload2=22.2
xcload1 out 0 sky130_fd_pr__cap_mim_m3_1 W={wload1} L={wload1} MF=1 m=1
xcload2 out 0 sky130_fd_pr__cap_mim_m3_1 W={wload2} L={wload2} MF=1 m=1
* test gate: en through 100 Ohm (0 V, or vdd), the tester's 50 pF on the test line
ven eni 0 dc 0
ren eni en 100
xtg fb tline en vdd 0 ls_testgate
ctester tline 0 50p
* drive inp through 50 Ohm
vin ini 0 dc 0.2 ac 0
rin ini inp 50

.control
set wr_singlescale
set wr_vecnames
save inn fb inp vi#branch vdd
op
let vddv = v(vdd)
set vddval = $&vddv

* loads: 1 the ADC's 2 pF, 2 light (0.1 pF), 3 heavy (4 pF)
foreach load 1 2 3
  * set the load: 0.1 pF is one 7.07 um unit (the other shrunk to 0.5 um), 4 pF two 31.4 um units
  if $load = 2
    alterparam wload1 = 7.07
    alterparam wload2 = 0.5
    reset
  end
  if $load = 3
    alterparam wload1 = 31.4
    alterparam wload2 = 31.4
    reset
  end
  foreach gon 0 1
    foreach vv 0.2 0.6
      alter vin dc = $vv
      if $gon > 0
        alter ven dc = $vddval
      else
        alter ven dc = 0
      end

      * inject voltage, then current
      * T = -1 / (1 - 1 / (2 (ip1 vp2 - vp1 ip2) + vp1 + ip2)), with vp = v(inn) and ip = i(vi).
      alter vin ac = 0
      alter vi ac = 1
      alter ii ac = 0
      ac dec 40 10 10g
      set p1 = $curplot
      alter vi ac = 0
      alter ii ac = 1
      ac dec 40 10 10g
      let ip1 = {$p1}.vi#branch
      let vp1 = {$p1}.v(inn)
      let ip2 = vi#branch
      let vp2 = v(inn)
      let tl = -1/(1-1/(2*(ip1*vp2-vp1*ip2)+vp1+ip2))
      let tdb = db(tl)
      let tph = 180/pi*cph(tl)
      set fn = loop_gain_{$load}_{$gon}_{$vv}.txt
      wrdata $fn tdb tph

      * read the margins
      * A case with no unity-gain or -180 deg crossing ends the run with status 1.
      let fu = -1
      let phu = -1e30
      let f180 = -1
      let g180 = 1e30
      meas ac fu when tdb=0 fall=1
      meas ac phu find tph at=fu
      meas ac f180 when tph=-180 fall=1
      meas ac g180 find tdb at=f180
      if (fu > 0) & (phu > -1e29) & (f180 > 0) & (g180 < 1e29)
        let pm = 180+phu
        let gm = -g180
        let ugf = fu/1e6
        set pmval = $&pm
        set gmval = $&gm
        set ugfval = $&ugf
      else
        echo "error: load case $load, out $vv V, test gate on = $gon: no unity-gain or -180 deg crossing"
        quit 1
      end

      * close the loop and read the peaking at fb
      alter ii ac = 0
      alter vin ac = 1
      ac dec 40 1k 10g
      let hdb = db(v(fb)/v(inp))
      let h0 = hdb[0]
      let hmax = vecmax(hdb)
      let pk = hmax - h0
      alter vin ac = 0

      * print the case's figures
      echo "case: load case $load, out $vv V, test gate on = $gon"
      if $load = 1
        echo "pm_deg = $pmval"
        echo "gm_db = $gmval"
        echo "ugf_mhz = $ugfval"
      end
      if $load = 2
        echo "pm_light_deg = $pmval"
        echo "gm_light_db = $gmval"
      end
      if $load = 3
        echo "pm_heavy_deg = $pmval"
        echo "gm_heavy_db = $gmval"
      end
      echo "peak_db = $&pk"
    end
  end
end
.endc
.end
