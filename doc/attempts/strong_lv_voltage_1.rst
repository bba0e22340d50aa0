.. ---------------------------------------------------------------------------
.. strong_lv_voltage_1.rst  first attempt at the fast_hot sg13_lv figure
.. ---------------------------------------------------------------------------

=======================================================
strong_lv_voltage, attempt 1: a cap on comparator 2's g
=======================================================

In mode 1 at -8 dBm at fast_hot the strong bench gave 1.3225 V, across the
devices whose gate is comparator 2's output node g (xpo2, xpi, xphl). Node g
fell 2.5 mV below ground during the hold while VDD is 1.32 V. Without RF the
same run gave 1.3200 V.

A 10 fF cap_cmim from g to ground was added in a copy of the comparator.
The strong bench at fast_hot then gave 1.32247 V (signoff sim of the strong
bench, schematic blocks with the extracted core). The shift of g is
quasi-static, so a cap to ground does not hold it, and the cap was removed.
Design notes section 7.6 gives the rest.
