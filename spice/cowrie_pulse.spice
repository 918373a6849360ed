.subckt cowrie_pulse in test outp outn iref range enable clk ready vdda vddd vss
Xpower_on_reset vddd vss power_good power_on_reset
Xsequencer clk enable range power_good reset bypass ready range_applied vddd vss wake_sequencer
Xfront_end in test outp outn iref enable reset bypass range_applied vdda vddd vss front_end
.ends cowrie_pulse
