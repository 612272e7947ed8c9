* ------------------------------------------------------------------------------
* rx_term.sp    line termination to VTERM
* ------------------------------------------------------------------------------

.subckt rx_term P N VTERM VSS

* 100 ohm: 93 ohm body plus two 3.5 ohm contact heads. 10u wide for
* 0.06 mA/um at the 0.6 mA line current and for P to N matching.
xrt_p      P     VTERM VSS rppd w=10u l=3.58u
xrt_n      N     VTERM VSS rppd w=10u l=3.58u

* Pad to resistor
xw_p       P     VSS   cparasitic c=2f
xw_n       N     VSS   cparasitic c=2f

* Centre tap to VTERM pin
xw_vterm   VTERM VSS   cparasitic c=3f

.ends rx_term
