dubhe-polar stability: driver supply loop in AC, whole circuit at full code with no carrier

.options num_threads=1 reltol=5e-3
.param code=127
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../build/logic/dubhe_ctrl_gates.spice
.include ../spice/dubhe_polar_core.spice
.include lib/steady_code.spice
.include lib/gate_logic.spice

* whole circuit with the carriers removed, gate-level logic because the AC runs come first
.param carrier_peak=0

* driver supply alone for the loop, with its bias block and the average rail load of both halves
vacsup acsup 0 dc {vdd33} ac 1
lacsup acsup acvdd33 1n
racsup acvdd33 acpin33 0.2
vacpd acpd 0 0
vacfast acfast 0 0
xacbias acpin33 vdd18 0 acpd acfast acvcas acpdh acfasth acfasthb dpa_bias
xacsupply acpin33 0 acpdh acfasth acfasthb acvcas acvdrv acvdrv dpa_supply
racload acvdrv 0 380
cacload acvdrv 0 100f
* test currents into the follower gate and the reference, off during the rejection run
iacgate 0 xacsupply.follower_gate dc 0 ac 0
iacref 0 xacsupply.reference dc 0 ac 0

* a second copy with the loop opened at the replica gate for the loop gain: the inductor
* closes it at DC and the capacitor injects the test signal
xloopbias acpin33 vdd18 0 acpd acfast loopvcas looppdh loopfasth loopfasthb dpa_bias
xloopsupply acpin33 0 looppdh loopfasth loopfasthb loopvcas loopvdrv loopsense dpa_supply
rloopload loopvdrv 0 380
cloopload loopvdrv 0 100f
lloopbreak loopvdrv loopsense 1G
cloopbreak loopsense loopinject 1
vloopinject loopinject 0 dc 0 ac 0

.control
* operating point of the supply copy, which shows the corner's supplies
save v(acvdrv) v(acsup) v(acpin33) v(acvcas) v(xacsupply.follower_gate) v(xacsupply.reference) v(loopvdrv) v(loopsense)
op
let ac_vdd33_v = v(acpin33)
let ac_vdrv_v = v(acvdrv)
let ac_vcas_v = v(acvcas)
print ac_vdd33_v ac_vdrv_v ac_vcas_v

* rejection of VDD33 ripple at 10 MHz
ac dec 40 10k 10G
let rejection = vdb(acvdrv) - vdb(acsup)
meas ac vdrv_psrr_db find rejection at=10e6
set psrr_value = "$&vdrv_psrr_db"

* loop gain from the replica gate around to VDRV
alter @vacsup[acmag] = 0
alter @vloopinject[acmag] = 1
ac dec 40 1k 10G
let loop = -v(loopvdrv) / v(loopsense)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_gain_db find loop_db at=1e3
meas ac loop_unity_hz when loop_db=0 cross=1
meas ac loop_unity_phase find loop_phase when loop_db=0 cross=1
let loop_phase_margin_deg = 180 + loop_unity_phase
let loop_unity_mhz = loop_unity_hz/1e6
set loop_gain_value = "$&loop_gain_db"
set loop_unity_value = "$&loop_unity_mhz"
set loop_margin_value = "$&loop_phase_margin_deg"
alter @vloopinject[acmag] = 0

* closed-loop peaking from a current into the follower gate and into the reference node
alter @iacgate[acmag] = 1
ac dec 40 1k 10G
let gate_db = vdb(acvdrv)
let gate_peaking_db = vecmax(gate_db) - gate_db[0]
set gate_value = "$&gate_peaking_db"
alter @iacgate[acmag] = 0
alter @iacref[acmag] = 1
ac dec 40 1k 10G
let reference_db = vdb(acvdrv)
let reference_peaking_db = vecmax(reference_db) - reference_db[0]
let follower_peaking_db = $gate_value
if reference_peaking_db > follower_peaking_db
  let follower_peaking_db = reference_peaking_db
end
echo "vdrv_psrr_db = $psrr_value"
echo "gate_peaking_db = $gate_value"
print reference_peaking_db follower_peaking_db
echo "loop_gain_db = $loop_gain_value"
echo "loop_unity_mhz = $loop_unity_value"
echo "loop_phase_margin_deg = $loop_margin_value"

* idle output with no carrier, over four clock periods from 10 ns after fast-settle ends
save v(rfout)
tran 20p 91n
meas tran idle_rms rms v(rfout) from=55n to=90.556n
let idle_out_dbm = 10*log10(idle_rms^2/50/1e-3 + 1e-30)
print idle_out_dbm
let simulated_ns = time[length(time)-1]*1e9
print simulated_ns
rusage all
.endc
.end
