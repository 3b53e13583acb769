* Gate drive characterisation bench

* Supplies and code
vdd vdd 0 {vdd}
vrsel0 rsel_0 0 {vdd*bit0}
vrsel1 rsel_1 0 {vdd*bit1}
vrsel2 rsel_2 0 {vdd*bit2}

* Pulse
* A held level has start equal to top (0 low, 1 high).
vpulse pulse_in 0 pulse({vdd*start} {vdd*top} 3n 50p 50p 10n 100n)

* Carrier behind 50 ohm and the load
vcarrier source 0 dc 0 ac {acvolts} sin(0 {amplitude} 4g)
rsource source rfin 50
rload rfout 0 50
