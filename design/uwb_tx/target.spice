** delay target: code-8 delay of the extracted delay_line at mos_tt on the nominal reference current
* The trim step of the delay, lobe and fixed benches brings a reference delay_line to this delay.
* The value is nominal_mid_ps of signoff sim signoff/uwb_tx.toml delay --corner mos_tt --samples 0,
* in seconds, and the tests read it from this line.
.csparam delay_target=296.28e-12
