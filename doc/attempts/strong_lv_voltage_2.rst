.. ---------------------------------------------------------------------------
.. strong_lv_voltage_2.rst  second attempt at the fast_hot sg13_lv figure
.. ---------------------------------------------------------------------------

==============================================
strong_lv_voltage, attempt 2: the hold at 1e-4
==============================================

To rule out a numerical offset, the -8 dBm hold run of the strong bench at
fast_hot was repeated at reltol 1e-4 in place of 1e-3. It gave 1.32258 V, so
the excess is in the circuit. A window cut to the settled part of the hold
gave 1.32247 V, and the window stays the whole hold (signoff sim of the
strong bench and a copy of its hold deck, schematic blocks with the
extracted core). Design notes section 7.6 gives the rest.
