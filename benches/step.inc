* Step and burst stimulus

* Data sources
* Each pin's source is a step in series with a burst, so one run holds a long step up and
* down and then the burst. A step_height of 0 leaves the burst alone.
Vstep_p data_p burst_p pulse(0 {step_height} {step_at} 62.5p 62.5p {step_hold - 62.5p} 1 1)
Vburst_p burst_p 0 pulse(1.6 2.4 {burst_at} 62.5p 62.5p {period / 2 - 62.5p} {period} {pulses})
Vstep_n data_n burst_n pulse(0 {-step_height} {step_at} 62.5p 62.5p {step_hold - 62.5p} 1 1)
Vburst_n burst_n 0 pulse(2.4 1.6 {burst_at} 62.5p 62.5p {period / 2 - 62.5p} {period} {pulses})

* Merge breakpoints closer than 10 fs
* The step and burst sources put breakpoints a rounding error apart, and the sub-femtosecond
* steps between them print as repeated times.
.option minbreak=1e-14
