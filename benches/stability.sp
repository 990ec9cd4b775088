dubhe-polar stability: driver supply loop in AC, whole circuit at full code with no carrier

.options num_threads=1 reltol=5e-3
.param code=127
.include lib/macro_tb.spice
.include lib/balun.spice
.include ../build/logic/dubhe_ctrl_gates.spice
.include ../spice/dpa_half.spice
.include ../spice/dubhe_polar_core.spice
.include lib/steady_code.spice
.include lib/gate_logic.spice

* whole circuit with the carriers removed, gate-level logic because the AC runs come first
.param carrier_peak=0

* driver supply alone for the loop, with its bias block and the rail load of both halves
vacsup acsup 0 dc {vdd33} ac 1
lacsup acsup acvdd33 1n
racsup acvdd33 acpin33 0.2
vacpd acpd 0 0
vacfast acfast 0 0
xacbias acpin33 vdd18 0 acpd acfast acvcas acpdh acpdhb acfasth acfasthb dpa_bias
xacsupply acpin33 0 acpdh acfasth acfasthb acvdrv dpa_supply
* rail load: 4 mA at 1.68 V and two 1 pF carrier lines switched at 0.9 GHz, seen as 1/(f C) each
racload acvdrv 0 420
racline1 acvdrv 0 1111
racline2 acvdrv 0 1111
* test currents into the follower gate and the reference, off during the rejection run
iacgate 0 xacsupply.follower_gate dc 0 ac 0
iacref 0 xacsupply.reference dc 0 ac 0

.control
* rejection of VDD33 ripple at 10 MHz
save v(acvdrv) v(acsup) v(xacsupply.follower_gate) v(xacsupply.reference)
ac dec 40 10k 10G
let rejection = vdb(acvdrv) - vdb(acsup)
meas ac vdrv_psrr_db find rejection at=10e6
set psrr_value = "$&vdrv_psrr_db"

* peaking from the follower gate and from the reference to VDRV
alter @vacsup[acmag] = 0
alter @iacgate[acmag] = 1
ac dec 40 10k 10G
let gate_db = db(v(acvdrv) / v(xacsupply.follower_gate))
let gate_peaking_db = vecmax(gate_db) - gate_db[0]
set gate_value = "$&gate_peaking_db"
alter @iacgate[acmag] = 0
alter @iacref[acmag] = 1
ac dec 40 10k 10G
let reference_db = db(v(acvdrv) / v(xacsupply.reference))
let reference_peaking_db = vecmax(reference_db) - reference_db[0]
let follower_peaking_db = $gate_value
if reference_peaking_db > follower_peaking_db
  let follower_peaking_db = reference_peaking_db
end
echo "vdrv_psrr_db = $psrr_value"
echo "gate_peaking_db = $gate_value"
print reference_peaking_db follower_peaking_db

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
