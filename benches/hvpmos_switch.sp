sg13_hv_pmos switch figures per micron of width
* a corner's header goes ahead of these lines and sets the models, the
* temperature and vdd (header::device_deck in benches/header_switch.tcl)
.options gmin=1e-18 abstol=1e-18

* off: gate at VDD, drain at 0 V
vsource_off source_off 0 {vdd}
vgate_off gate_off 0 {vdd}
vdrain_off drain_off 0 0
xoff drain_off gate_off source_off source_off sg13_hv_pmos w=1u l=0.4u ng=1

* on: gate at 0 V, 50 mV across the channel
vsource_on source_on 0 {vdd}
vgate_on gate_on 0 0
vdrain_on drain_on 0 {vdd - 0.05}
xon drain_on gate_on source_on source_on sg13_hv_pmos w=1u l=0.4u ng=1

.control
set num_threads=1
op
let off_pa = i(vdrain_off) * 1e12
let on_ohm = 0.05 / i(vdrain_on)
echo "hvpmos off_pa_um = $&off_pa"
echo "hvpmos on_ohm_um = $&on_ohm"
.endc
.end
