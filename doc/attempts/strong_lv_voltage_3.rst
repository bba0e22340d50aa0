.. ---------------------------------------------------------------------------
.. strong_lv_voltage_3.rst  third attempt at the fast_hot sg13_lv figure
.. ---------------------------------------------------------------------------

=======================================================
strong_lv_voltage, attempt 3: shorter output pull-downs
=======================================================

The hold waveform showed comparator 2's r1 falling by 40 mV over 20 ns as it
approached its trip, while the output pull-down XNO2 (4u/4u) was still on.
The charge that its long channel gave up as its gate fell was pushed into g,
which only XNO2 holds. XNO1 and XNO2 are now 1u/1u, at the W/L of the diodes
they mirror, and g stays within 0.5 mV of ground.

The figure fell to 1.3211 V (CI runs of commits e154ccc, 65999a4, bb2ae65 and
d3cf1c6). What remains is RF ripple of 0.3 to 1.1 mV on control lines held
at a rail: the leg-4 off line, the detector's pdb, off2, comparator 2's gb,
steer_on and pd_analog, each coupled through the gate-drain overlap of a
switch whose drain carries RF. A filter would cut each ripple but not to
zero, and with VDD at 1.32 V any ripple on such a line exceeds the limit, so
the row is out of reach at fast_hot. Typical and slow_cold are met with
0.1 V or more to spare. Design notes section 7.6 gives the rest.
