ring bench, band curves over the control window with all six level buffers on the phases
.include corner.spice
.include ../../circuits/ring.spice
.include ../../circuits/level_buffer.spice

* the window runs from 0.80 V to vdd - 0.36 V and the search tap sits at 0.597 vdd
.param frac=0.5
.param tap=0
.param vr={tap > 0.5 ? 0.597*vdd : 0.8 + frac*(vdd - 1.16)}
.param b0=0
.param b1=0
.param b2=0

vdd vdd 0 {vdd}
vib ib 0 0.66

* BENCH SUPPLY
* vreg switches on in 1 ns, which starts the ring from its DC point; the supply has no series element
vreg vreg 0 pwl(0 0 1n {vr})

* BAND CODE
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}

xring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring

* BUFFERS
* four clocks and the dummy on 150 fF of spine, the divider feed on 20 fF of prescaler input and wire
xclk0 p0 p4 clk0 ib vdd 0 level_buffer
xclk180 p4 p0 clk180 ib vdd 0 level_buffer
xclk90 p2 p6 clk90 ib vdd 0 level_buffer
xclk270 p6 p2 clk270 ib vdd 0 level_buffer
xfeed p1 p5 feed ib vdd 0 level_buffer
xdummy p3 p7 dummy ib vdd 0 level_buffer
cclk0 clk0 0 150f
cclk180 clk180 0 150f
cclk90 clk90 0 150f
cclk270 clk270 0 150f
cfeed feed 0 20f
cdummy dummy 0 150f

.tran 20p 36n 0 20p

.control
set num_threads=1
option method=trap
compose fracs values 0 0.3333 0.6667 1
let fwin = vector(4)
let vwin = vector(4)
let band = 0
while band < 8
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  set bt = "$&band"
  let k = 0
  while k < 5
    if k < 4
      let x = fracs[k]
      alterparam tap = 0
      alterparam frac = $&x
    else
      alterparam tap = 1
    end
    reset
    run
    meas tran level avg v(vreg) from=20n to=36n
    let f = 0
    let ring_ma = 0
    let alive = 1
    let from = 20e-9
    while from < 35e-9
      let to = from + 4e-9
      meas tran top max v(p0) from=$&from to=$&to
      meas tran bottom min v(p0) from=$&from to=$&to
      if top - bottom < 0.5 * level
        let alive = 0
      end
      let from = to
    end
    let mv = floor(level * 1000 + 0.5)
    set mvt = "$&mv"

    * frequency over every whole cycle after 20 ns
    if alive > 0
      let half = level / 2
      meas tran ta when v(p0)=half rise=1 from=20n
      meas tran tb when v(p0)=half rise=2 from=20n
      meas tran tc when v(p0)=half rise=last from=20n
      let cycles = floor((tc - ta) / (tb - ta) + 0.5)
      let f = cycles / (tc - ta) / 1e6
      meas tran iring avg i(vreg) from=ta to=tc
      let ring_ma = -iring * 1e3
    end
    if k < 4
      let fwin[k] = f
      let vwin[k] = level
      echo "f_band{$bt}_mv{$mvt} = $&f"
    else
      echo "f_band{$bt}_tap = $&f"
      echo "iring_ma_band{$bt}_tap = $&ring_ma"
    end
    let k = k + 1
  end

  * band span across the window and gain where the band crosses 700 MHz
  let flow = fwin[0]
  let fhigh = fwin[3]
  echo "f_low_band{$bt} = $&flow"
  echo "f_high_band{$bt} = $&fhigh"
  let j = 0
  while j < 3
    if fwin[j] <= 700
      if fwin[j + 1] > 700
        if fwin[j] > 0
          let kvco = (fwin[j + 1] - fwin[j]) / (vwin[j + 1] - vwin[j]) / 1e3
          echo "kvco_ghz_per_v_band{$bt} = $&kvco"
        end
      end
    end
    let j = j + 1
  end
  let band = band + 1
end
.endc

.end
