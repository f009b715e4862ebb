kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[spec]]
name = "element_peak"
figure = "burst.element_peak_v"
min = 5.5

[[spec]]
name = "drain_peak"
figure = "burst.drain_peak_v"
max = 10.0

[[spec]]
name = "gate_peak"
figure = "burst.gate_peak_v"
max = 5.5

[[spec]]
name = "efficiency"
figure = "burst.efficiency_pct"
min = 50

[[spec]]
name = "wake"
figure = "burst.wake_cycles"
max = 10

[[spec]]
name = "wake_mismatch"
figure = "burst.wake_cycles"
max = 10
samples = 3
corners = ["ss_cold"]

[[spec]]
name = "standby"
figure = "standby.standby_ua"
max = 1.0

[[spec]]
name = "powerup"
figure = "powerup.powerup_ua"
max = 1.0

[[spec]]
name = "burst_power"
figure = "burst.supply_power_mw"
max = 35
corners = ["tt"]

[[spec]]
name = "delay_latest"
figure = "burst.delay_ns"
max = 30.3
stretch = true

[[spec]]
name = "lx1_reclamp"
figure = "burst.lx1_min_v"
min = -0.5

[[spec]]
name = "lx2_reclamp"
figure = "burst.lx2_min_v"
min = -0.5

[[spec]]
name = "lx1_en_drop"
figure = "en_drop.lx1_min_v"
min = -0.5

[[spec]]
name = "lx2_en_drop"
figure = "en_drop.lx2_min_v"
min = -0.5

[[spec]]
name = "model_agreement"
figure = "model.model_error_pct"
max = 8

[[spec]]
name = "model_gate_drive"
figure = "model.d1_peak_error_pct"
max = 5

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "sequencer_reset"
figure = "sequencer.unknown_outputs"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
corners = ["tt"]

[[spec]]
name = "gate_en_drop"
figure = "en_drop.d1_after_en_peak_v"
max = 5.5

[[spec]]
name = "burst_pulses"
figure = "burst.fired_pulses"
min = 32
max = 32

[[spec]]
name = "stuck_high_en_gate"
figure = "trig_stuck_high.stuck_high_en_d1_peak_v"
max = 5.5

[[spec]]
name = "stuck_high_en_drain"
figure = "trig_stuck_high.stuck_high_en_d2_peak_v"
max = 10.0

[[spec]]
name = "stuck_high_en_lx1"
figure = "trig_stuck_high.stuck_high_en_lx1_min_v"
min = -0.5

[[spec]]
name = "stuck_high_en_lx2"
figure = "trig_stuck_high.stuck_high_en_lx2_min_v"
min = -0.5

[[spec]]
name = "stuck_high_gate"
figure = "trig_stuck_high.stuck_high_d1_peak_v"
max = 5.5

[[spec]]
name = "stuck_high_drain"
figure = "trig_stuck_high.stuck_high_d2_peak_v"
max = 10.0

[[spec]]
name = "stuck_high_lx1"
figure = "trig_stuck_high.stuck_high_lx1_min_v"
min = -0.5

[[spec]]
name = "stuck_high_lx2"
figure = "trig_stuck_high.stuck_high_lx2_min_v"
min = -0.5

[[spec]]
name = "stuck_low_gate"
figure = "trig_stuck_low.stuck_low_d1_peak_v"
max = 5.5

[[spec]]
name = "stuck_low_drain"
figure = "trig_stuck_low.stuck_low_d2_peak_v"
max = 10.0

[[spec]]
name = "stuck_low_lx1"
figure = "trig_stuck_low.stuck_low_lx1_min_v"
min = -0.5

[[spec]]
name = "stuck_low_lx2"
figure = "trig_stuck_low.stuck_low_lx2_min_v"
min = -0.5

[[spec]]
name = "stuck_high_reclamp"
figure = "trig_stuck_high.stuck_high_reclamp_ns"
min = 60
max = 152

[[spec]]
name = "stuck_low_reclamp"
figure = "trig_stuck_low.stuck_low_reclamp_ns"
min = 60
max = 152

[[spec]]
name = "stuck_high_supply"
figure = "trig_stuck_high.stuck_high_supply_ua"
max = 1.0

[[spec]]
name = "stuck_low_supply"
figure = "trig_stuck_low.stuck_low_supply_ua"
max = 1.0

[[spec]]
name = "stuck_low_reclamp_mismatch"
figure = "trig_stuck_low.stuck_low_reclamp_ns"
min = 60
max = 152
corners = ["ff_cold"]
samples = 8

[[spec]]
name = "drain_en_drop"
figure = "en_drop.d2_after_en_peak_v"
max = 10.0

[[spec]]
name = "restart_gate"
figure = "en_drop.restart_d1_peak_v"
max = 5.5

[[spec]]
name = "restart_drain"
figure = "en_drop.restart_d2_peak_v"
max = 10.0

[[spec]]
name = "restart_lx1"
figure = "en_drop.restart_lx1_min_v"
min = -0.5

[[spec]]
name = "restart_lx2"
figure = "en_drop.restart_lx2_min_v"
min = -0.5

[[spec]]
name = "restart_pulses"
figure = "en_drop.restart_pulses"
min = 16
max = 16
