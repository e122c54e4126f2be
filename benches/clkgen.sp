clkgen: non-overlap gaps, early leads, comparator windows, supply current and simulation cost
.include ../spice/clkgen.spice
.param tck=7.8125u
vdd vdd 0 dc {vdd}
vddk vddk 0 dc {vdd}
vclk clks 0 pulse(0 {vdd} 1u 1n 1n {tck/2-1n} {tck})
xbclk clk clks vdd 0 sg13g2_buf_1
xck vddk 0 clk p1 p2 p1e p2e cmpclk clkgen
* loads: the logic's input pins and the comparator's clock gate, with their wiring
xl1 l1 p1 vdd 0 sg13g2_inv_1
xl2 l2 p2 vdd 0 sg13g2_inv_1
xl3 l3 p1e vdd 0 sg13g2_inv_1
xl4 l4 p2e vdd 0 sg13g2_inv_1
xl5 l5 cmpclk vdd vdd 0 sg13g2_nand2_1
xw1 p1 0 cparasitic c=10f
xw2 p2 0 cparasitic c=10f
xw3 p1e 0 cparasitic c=10f
xw4 p2e 0 cparasitic c=10f
xw5 cmpclk 0 cparasitic c=10f
.option klu
.save v(clk) v(p1) v(p2) v(p1e) v(p2e) v(cmpclk) v(vddk) i(vddk)
.control
set noaskquit
* the points a clock at the whole IP's settings (kept as a control variable across the two runs)
option reltol=1e-3 chgtol=1e-13
tran 0.1u 52u 0 0.5u
let ppc = 1e6
if time[length(time)-1] ge 51.9e-6
  let inw = (time ge 1e-6 + 2*7.8125e-6) * (time lt 1e-6 + 6*7.8125e-6)
  let ppc = mean(inw)*length(inw)/4
end
set ppc_run = "$&ppc"
* the edges, at tight tolerances
option reltol=1e-4 chgtol=1e-14
tran 0.1u 52u 0 0.5u
let ok = 1
let tend = time[length(time)-1]
if tend lt 51.99e-6
  echo "clkgen: the transient stopped before its end, at $&tend s"
  let ok = 0
end
let gap12_ns = 1e6
let gap21_ns = 1e6
let early1_ns = 1e6
let early2_ns = 1e6
let cmp_win1_ns = 1e6
let cmp_win2_ns = 1e6
let p2f_ns = 1e6
let idd_ua = 1e6
let points_per_clock = 1e6
if ok eq 1
  let hv = v(vddk)[length(time)-1]/2
  let tw0 = 1e-6 + 2*7.8125e-6
  let tw1 = tw0 + 4*7.8125e-6
  let t3 = tw0 + 7.8125e-6 - 10e-9
  let tclkr = -1
  let tclkf = -1
  let tp2ef = -1
  let tp2f = -1
  let tcm2 = -1
  let tp1r = -1
  let tp1er = -1
  let tp1ef = -1
  let tp1f = -1
  let tcm1 = -1
  let tp2r = -1
  let tp2er = -1
  meas tran tclkr when v(clk)=$&hv rise=1 td=$&t3
  meas tran tp2ef when v(p2e)=$&hv fall=1 td=$&t3
  meas tran tp2f when v(p2)=$&hv fall=1 td=$&t3
  meas tran tcm2 when v(cmpclk)=$&hv rise=1 td=$&t3
  meas tran tp1r when v(p1)=$&hv rise=1 td=$&t3
  meas tran tp1er when v(p1e)=$&hv rise=1 td=$&t3
  meas tran tclkf when v(clk)=$&hv fall=1 td=$&tclkr
  let t4 = tclkf - 10e-9
  meas tran tp1ef when v(p1e)=$&hv fall=1 td=$&t4
  meas tran tp1f when v(p1)=$&hv fall=1 td=$&t4
  meas tran tcm1 when v(cmpclk)=$&hv rise=1 td=$&t4
  meas tran tp2r when v(p2)=$&hv rise=1 td=$&t4
  meas tran tp2er when v(p2e)=$&hv rise=1 td=$&t4
  let tmin = min(tclkr, min(tclkf, min(tp2ef, min(tp2f, min(tcm2, min(tp1r, min(tp1er, min(tp1ef, min(tp1f, min(tcm1, min(tp2r, tp2er)))))))))))
  if tmin lt 0
    echo "clkgen: an edge was not found"
    let ok = 0
  end
end
if ok eq 1
  let gap12_ns = (min(tp2r, tp2er) - tp1f)*1e9
  let gap21_ns = (min(tp1r, tp1er) - tp2f)*1e9
  let early1_ns = (tp1f - tp1ef)*1e9
  let early2_ns = (tp2f - tp2ef)*1e9
  let cmp_win1_ns = (min(tp2r, tp2er) - tcm1)*1e9
  let cmp_win2_ns = (min(tp1r, tp1er) - tcm2)*1e9
  let p2f_ns = (tp2f - tclkr)*1e9
  meas tran ik avg i(vddk) from=$&tw0 to=$&tw1
  let idd_ua = -ik*1e6
  let points_per_clock = $ppc_run
end
print gap12_ns gap21_ns early1_ns early2_ns cmp_win1_ns cmp_win2_ns p2f_ns idd_ua points_per_clock
.endc
.end
