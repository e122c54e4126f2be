# noise bench: the integrators' operating point set by leakage

Cause: an SC integrator has no DC path; a 1 TOhm resistor across CA and CB (s to a) left the
operating point to the leakage of the open switches (ug1 from v1 to s1 among them): the OTA outputs
sat at 0.05 V, and with the resistor alone the DC feedback made them followers of vcm (0.35 V)
instead of sitting at vag. A kit resistor is no answer: a 1 GOhm one across CA would add its own kT/CA
(130 uV) in band.

Fix: a noiseless SPICE resistor (noisy=0, 10 GOhm) in series with a DC source of vag - vcm
(5/24 vdd) across each CA and CB, in the bench only: outputs at vag within 20 mV at tt and
slow_cold. At fast_hot the leakage still pulls them 80 mV below vag, inside the OTA's linear range;
the deck prints the operating point (vop_*).
