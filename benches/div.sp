* div.sp  donar_div ratio, restart, top speed and current
* =============================================================================
* div.sp  divider ratio, restart, top speed and current
* =============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vdd10  vdd10  0  {vdd}

* -----------------------------------------------------------------------------
* Clock sources, 60 ps edges, each into a kit inverter per divider
* -----------------------------------------------------------------------------
Vck    ckin   0  pulse(0 {vdd} 0.5n   60p 60p 0.44n   1n)
Vckf   ckfin  0  pulse(0 {vdd} 0.5n   60p 60p 0.2733n 0.6667n)

* Restart source, inverted by its driver. rst falls near 2.75 ns (clk low,
* 0.3 ns before an edge) and near 36.25 ns (clk high, 0.2 ns after an edge).
Vrst   rstin  0  pwl(0 0  2.7n 0  2.76n {vdd}  33.5n {vdd}  33.56n 0  36.2n 0  36.26n {vdd})
Xrst   rstin  0 0 vdd vdd rst  sky130_fd_sc_hd__inv_4

* -----------------------------------------------------------------------------
* Dividers at N = 6 to 10 and 1 GHz, and N = 10 at 1.5 GHz
* -----------------------------------------------------------------------------
Xck6   ckin   0 0 vdd vdd clk6   sky130_fd_sc_hd__inv_2
Xck7   ckin   0 0 vdd vdd clk7   sky130_fd_sc_hd__inv_2
Xck8   ckin   0 0 vdd vdd clk8   sky130_fd_sc_hd__inv_2
Xck9   ckin   0 0 vdd vdd clk9   sky130_fd_sc_hd__inv_2
Xck10  ckin   0 0 vdd vdd clk10  sky130_fd_sc_hd__inv_2
Xckf   ckfin  0 0 vdd vdd clkf   sky130_fd_sc_hd__inv_2

*      clk    p3  p2  p1  p0  rst fb    vdd    vss
X6     clk6   0   vdd vdd 0   rst fb6   vdd    0  donar_div
X7     clk7   0   vdd vdd vdd rst fb7   vdd    0  donar_div
X8     clk8   vdd 0   0   0   rst fb8   vdd    0  donar_div
X9     clk9   vdd 0   0   vdd rst fb9   vdd    0  donar_div
X10    clk10  vdd 0   vdd 0   rst fb10  vdd10  0  donar_div
Xf     clkf   vdd 0   vdd 0   rst fbf   vdd    0  donar_div

* Detector flip-flop clock pins as load
Xl6    fb6   vdd vdd 0 0 vdd vdd q6   sky130_fd_sc_hd__dfrtp_1
Xl7    fb7   vdd vdd 0 0 vdd vdd q7   sky130_fd_sc_hd__dfrtp_1
Xl8    fb8   vdd vdd 0 0 vdd vdd q8   sky130_fd_sc_hd__dfrtp_1
Xl9    fb9   vdd vdd 0 0 vdd vdd q9   sky130_fd_sc_hd__dfrtp_1
Xl10   fb10  vdd vdd 0 0 vdd vdd q10  sky130_fd_sc_hd__dfrtp_1
Xlf    fbf   vdd vdd 0 0 vdd vdd qf   sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
tran 10p 48n 0 20p

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Every measure starts from a sentinel of -1, so that a failed one is seen as
* an error for its ratio and never keeps an earlier value.
let half = v(vdd)[10] / 2
let tclk = 1n
let ratio_errors = 0
let restart_errors = 0
let failed = 0

let trel1 = -1
let trel2 = -1
let tset2 = -1
meas tran trel1 when v(rst)=half fall=1
meas tran tset2 when v(rst)=half rise=1
meas tran trel2 when v(rst)=half fall=2
if trel1 < 0 or trel2 < 0 or tset2 < 0
  echo "div: rst edges not found"
  let failed = failed + 1
end
let thold = tset2 + 1n

foreach ratio 6 7 8 9 10
  let n = $ratio

  * steady period over the first three edges after the first release
  let tp1 = -1
  let tp2 = -1
  let tp3 = -1
  meas tran tp1 when v(fb$ratio)=half rise=1 td=trel1
  meas tran tp2 when v(fb$ratio)=half rise=2 td=trel1
  meas tran tp3 when v(fb$ratio)=half rise=3 td=trel1
  let bad = 0
  if tp1 < 0 or tp2 < 0 or tp3 < 0
    let bad = 1
  else
    if abs(tp2 - tp1 - n * tclk) > 0.1 * tclk or abs(tp3 - tp2 - n * tclk) > 0.1 * tclk
      let bad = 1
    end
  end
  if bad > 0
    echo "div: N $ratio period wrong"
  end
  let ratio_errors = ratio_errors + bad

  * first edge after each release, against the Nth clock edge
  let bad = 0
  let tc1 = -1
  let tf1 = -1
  let tc2 = -1
  let tf2 = -1
  let th2 = -1
  meas tran tc1 when v(clk$ratio)=half rise=$ratio td=trel1
  meas tran tf1 when v(fb$ratio)=half rise=1 td=trel1
  meas tran tc2 when v(clk$ratio)=half rise=$ratio td=trel2
  meas tran tf2 when v(fb$ratio)=half rise=1 td=trel2
  meas tran th2 when v(fb$ratio)=half rise=1 td=thold
  if tc1 < 0 or tf1 < 0 or tc2 < 0 or tf2 < 0 or th2 < 0
    let bad = 1
  else
    let lat1 = tf1 - tc1
    let lat2 = tf2 - tc2
    if lat1 < 0 or lat1 > tclk or lat2 < 0 or lat2 > tclk or th2 < trel2
      let bad = 1
    end
    let lat1 = 1e12 * lat1
    let lat2 = 1e12 * lat2
    echo "div: N $ratio fb after clk edge N, ps:" $&lat1 $&lat2
  end
  if bad > 0
    echo "div: N $ratio restart wrong"
  end
  let restart_errors = restart_errors + bad
end

* top speed, N = 10 at 1.5 GHz
let tfast = 0.6667n
let tp1 = -1
let tp2 = -1
let tp3 = -1
meas tran tp1 when v(fbf)=half rise=1 td=trel1
meas tran tp2 when v(fbf)=half rise=2 td=trel1
meas tran tp3 when v(fbf)=half rise=3 td=trel1
let fmax_ok = 1
if tp1 < 0 or tp2 < 0 or tp3 < 0
  let fmax_ok = 0
else
  if abs(tp2 - tp1 - 10 * tfast) > 0.1 * tfast or abs(tp3 - tp2 - 10 * tfast) > 0.1 * tfast
    let fmax_ok = 0
  end
end

* divider current at N = 10 and 1 GHz over two whole output periods
let ta = -1
let tb = -1
meas tran ta when v(fb10)=half rise=1 td=trel1
meas tran tb when v(fb10)=half rise=3 td=trel1
if ta < 0 or tb < 0
  echo "div: no window for the current"
  let failed = failed + 1
else
  let idd10 = 1
  meas tran idd10 avg i(Vdd10) from=$&ta to=$&tb
  if idd10 > 0
    echo "div: current not measured"
    let failed = failed + 1
  end
  let idd_ua = -1e6 * idd10
end

if failed > 0
  echo "div: bench failed"
  quit 1
end
echo "ratio_errors = $&ratio_errors"
echo "restart_errors = $&restart_errors"
echo "fmax_ok = $&fmax_ok"
echo "idd_ua = $&idd_ua"
.endc

.end
