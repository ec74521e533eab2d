letsample power: mean power from the supply while sampling the staircase at 10 MS/s (ls_top)
* The function bench's staircase (16 levels and both full-scale jumps), repeated, with test low so
* that the sequencer idles on its running clock. p_mw is the mean of vdd x i(vdd) over the 10
* periods from 2 us to 3 us.
.param hcnt_first=8 hcnt_second=8 t_hcnt=1
.include benches/top_fixture.spice

vclk clk_s 0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
vpd pd_s 0 0
vtest test_s 0 0
vrail rail_s 0 PWL(0 0.4 355n 0.4 356n 0.45333 455n 0.45333 456n 0.50667 555n 0.50667
+ 556n 0.56 655n 0.56 656n 0.61333 755n 0.61333 756n 0.66667 855n 0.66667 856n 0.72
+ 955n 0.72 956n 0.77333 1055n 0.77333 1056n 0.82667 1155n 0.82667 1156n 0.88 1255n 0.88
+ 1256n 0.93333 1355n 0.93333 1356n 0.98667 1455n 0.98667 1456n 1.04 1555n 1.04 1556n 1.0933
+ 1655n 1.0933 1656n 1.1467 1755n 1.1467 1756n 1.2 1855n 1.2 1856n 0.4 1955n 0.4 1956n 1.2
+ 2055n 1.2 2056n 0.4 2155n 0.4 2156n 0.6 2255n 0.6 2256n 0.8 2355n 0.8 2356n 1.0 2455n 1.0
+ 2456n 1.2 2555n 1.2 2556n 0.4 2655n 0.4 2656n 1.2 2755n 1.2 2756n 0.7 2855n 0.7 2856n 0.9)

.save v(vdd) i(vdd)
.control
* KLU: ls_seq's cells make the matrix large enough for it to pay
option klu
tran 0.1n 3u 0 1n
let p_vdd = -v(vdd) * i(vdd)
meas tran p_avg avg p_vdd from=2u to=3u
if length(p_avg) = 0
  echo "power: the mean power could not be measured"
  quit 1
end
let p_mw = p_avg * 1e3
echo "p_mw = $&p_mw"
.endc
.end
