dubhe-polar cell flip-flop resolution: enable arrival bisected to the capture point

.options num_threads=1
.param vdrv=1.65 vcas={0.75*vdd33}
.param period=1.1111111n duty=0.37 edge=85p
.param tclk=2n

* supplies
vdd18 vdd18 0 {vdd}
vdrvs vdrv 0 {vdrv}
vcas vcas 0 {vcas}
vout out 0 {vdd33}

* carrier with the conduction and far-end edges of the pre-driver, into the line load of a half
vlog logsrc 0 pulse(0 {vdrv} {1n-edge/2} {edge} {edge} {duty*period-edge} {period})
rlog logsrc log 30
clog log 0 700f

* Site out of power-down at 0.6 ns. A first clock edge at 0.2 ns stores the low row, the row
* rises at 1 ns, and the clock edge at tclk stores it.
vrow rowsrc 0 pwl(0 0 1n 0 1.1n {vdd})
rrow rowsrc rowf 50
vpd pdsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rpd pdsrc pd 50
vclk clksrc 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 0.6n 0 0.7n {vdd} {tclk} {vdd} {tclk+100p} 0)
rclk clksrc clk 50
xsite rowf 0 0 clk pd ens vdd18 0 dpa_site
cens ens 0 40f

* device under test
xcell ens log out vcas vdrv 0 dpa_cell units=8

.tran 2p 6.5n
.control
* Scan the clock across one carrier period in 20 ps steps until the first gate pulse moves a period later
let half = @vdrvs[dc]/2
let t = 1.8e-9
let low = 0
let high = 0
let early = 0
let normal = 0
while t < 3.0e-9
  alterparam tclk = $&t
  reset
  save v(xcell.g)
  tran 2p 6.5n
  meas tran gaterise when v(xcell.g)=$&half rise=1 td=2.5n
  meas tran gatefall when v(xcell.g)=$&half fall=1 td=2.5n
  if t = 1.8e-9
    let early = gaterise
    let normal = gatefall - gaterise
  end
  if high = 0
    if gaterise > early + 0.5e-9
      let high = t
    else
      let low = t
    end
  end
  let t = t + 20e-12
  destroy all
end
* A scan that moves no pulse leaves high at 0 and prints no figure, which fails the run
if high = 0
  echo "error: no clock time moved the first gate pulse"
  let low = 0
end

* Bisect to the latest clock time whose enable is stored one period early
let count = 0
while count < 20
  let middle = (low + high)/2
  alterparam tclk = $&middle
  reset
  save v(xcell.g)
  tran 2p 6.5n
  meas tran gaterise when v(xcell.g)=$&half rise=1 td=2.5n
  if gaterise > early + 0.5e-9
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
  destroy all
end

* Measure the first gate pulse at four distances before that clock time
let distances = vector(4)
let distances[0] = 1e-12
let distances[1] = 100e-15
let distances[2] = 30e-15
let distances[3] = 10e-15
let shortfalls = vector(4)
let index = 0
while index < 4
  let at = low - distances[index]
  alterparam tclk = $&at
  reset
  save v(xcell.g)
  tran 2p 6.5n
  meas tran gaterise when v(xcell.g)=$&half rise=1 td=2.5n
  meas tran gatefall when v(xcell.g)=$&half fall=1 td=2.5n
  let shortfalls[index] = (normal - (gatefall - gaterise))*1e12
  let index = index + 1
  destroy all
end
if high > 0
let normal_width_ps = normal*1e12
let shortfall_1ps = shortfalls[0]
let shortfall_100fs = shortfalls[1]
let shortfall_30fs = shortfalls[2]
let shortfall_10fs = shortfalls[3]
print normal_width_ps shortfall_1ps shortfall_100fs shortfall_30fs shortfall_10fs
end
.endc
.end
