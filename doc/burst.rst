.. ---------------------------------------------------------------------------
.. burst.rst  largest burst in mode 4, written by scripts/burst_record.py
.. ---------------------------------------------------------------------------

=====================================
Largest burst before the loop acts
=====================================

The macro starts in mode 4 after reset and blanking, and an abrupt 5.2 GHz burst (0.2 ns edge)
then runs for 150 ns while the controller acts. The levels are tried from the lowest up, and the
first run that stops ends the search. The sg13_lv figure is the largest voltage across any two
terminals of any sg13_lv device during the burst, and the npn13G2 figure is the largest
collector-emitter voltage. The core is the drawn core, extracted, as signoff/sniffhold.toml names it.

These results come from runs of the burst bench collected by `scripts/burst_record.py --collect typical=build/signoff/burst_typical slow_cold=build/signoff/burst_slow_cold fast_hot=build/signoff/burst_fast_hot --note 'The runs were made by `make burst` on commit 0444c9e with reltol 1e-3 and BURST_LEVELS_DBM set to -16, -15, -14, -13, -12, -11, -10, -8, -6, -4, -2 and 0 dBm. At fast_hot the -10 dBm burst stopped with '"'"'timestep too small'"'"' 94 ns into the burst in x44, an off stage-2 unit, just after the macro stepped to mode 2, while -15 and -14 dBm ran through. The stage-1 cascode (x45) exceeds the npn13G2 Vce rating of 1.6 V above -15 dBm at typical, at every level at slow_cold and above -14 dBm at fast_hot. Node a of the detector (XNOFF3) stays within 1.32 V up to -13 dBm at typical and -15 dBm at slow_cold. The fast_hot lines name the bias mirror'"'"'s decoder, whose nodes undershoot ground when the mode steps. At slow_cold the -4 and -2 dBm bursts end in mode 2.'`. Each run names its own command and corner below.

The runs were made by `make burst` on commit 0444c9e with reltol 1e-3 and BURST_LEVELS_DBM set to -16, -15, -14, -13, -12, -11, -10, -8, -6, -4, -2 and 0 dBm. At fast_hot the -10 dBm burst stopped with 'timestep too small' 94 ns into the burst in x44, an off stage-2 unit, just after the macro stepped to mode 2, while -15 and -14 dBm ran through. The stage-1 cascode (x45) exceeds the npn13G2 Vce rating of 1.6 V above -15 dBm at typical, at every level at slow_cold and above -14 dBm at fast_hot. Node a of the detector (XNOFF3) stays within 1.32 V up to -13 dBm at typical and -15 dBm at slow_cold. The fast_hot lines name the bias mirror's decoder, whose nodes undershoot ground when the mode steps. At slow_cold the -4 and -2 dBm bursts end in mode 2.

typical
-------

Command (in build/signoff/burst_typical): ``cd /work/h3 && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -16 dBm: ran through, mode 1 at the end, sg13_lv 1.237 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.513 V (xdut.xana.xcore.x45), 0 SOA warnings
    at -15 dBm: ran through, mode 1 at the end, sg13_lv 1.237 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.600 V (xdut.xana.xcore.x45), 0 SOA warnings
    at -14 dBm: ran through, mode 1 at the end, sg13_lv 1.237 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.682 V (xdut.xana.xcore.x45), 44 SOA warnings
    at -13 dBm: ran through, mode 1 at the end, sg13_lv 1.240 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.781 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -12 dBm: ran through, mode 1 at the end, sg13_lv 1.370 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.939 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -11 dBm: ran through, mode 1 at the end, sg13_lv 1.527 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.096 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -10 dBm: ran through, mode 1 at the end, sg13_lv 1.661 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.212 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -8 dBm: ran through, mode 1 at the end, sg13_lv 1.798 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.390 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -6 dBm: ran through, mode 1 at the end, sg13_lv 1.910 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.530 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -4 dBm: ran through, mode 1 at the end, sg13_lv 2.016 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.631 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -2 dBm: ran through, mode 1 at the end, sg13_lv 2.131 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.728 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at 0 dBm: ran through, mode 1 at the end, sg13_lv 2.215 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.962 V (xdut.xana.xcore.x45), 1000 SOA warnings
    burst_dbm = 0
    lv_max_v = 2.21525
    vce_max_v = 2.96196
    soa_warnings = 1000
    end_mode = 1

slow_cold
---------

Command (in build/signoff/burst_slow_cold): ``cd /work/h3 && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -16 dBm: ran through, mode 1 at the end, sg13_lv 1.243 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.683 V (xdut.xana.xcore.x45), 204 SOA warnings
    at -15 dBm: ran through, mode 1 at the end, sg13_lv 1.312 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.775 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -14 dBm: ran through, mode 1 at the end, sg13_lv 1.399 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.899 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -13 dBm: ran through, mode 1 at the end, sg13_lv 1.530 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.007 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -12 dBm: ran through, mode 1 at the end, sg13_lv 1.644 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.098 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -11 dBm: ran through, mode 1 at the end, sg13_lv 1.734 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.218 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -10 dBm: ran through, mode 1 at the end, sg13_lv 1.797 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.299 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -8 dBm: ran through, mode 1 at the end, sg13_lv 1.897 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.422 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -6 dBm: ran through, mode 1 at the end, sg13_lv 1.985 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.516 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -4 dBm: ran through, mode 2 at the end, sg13_lv 2.066 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.583 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -2 dBm: ran through, mode 2 at the end, sg13_lv 2.125 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.636 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at 0 dBm: ran through, mode 1 at the end, sg13_lv 2.152 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.728 V (xdut.xana.xcore.x45), 1000 SOA warnings
    burst_dbm = 0
    lv_max_v = 2.15184
    vce_max_v = 2.7283
    soa_warnings = 1000
    end_mode = 1

fast_hot
--------

Command (in build/signoff/burst_fast_hot): ``cd /work/h3 && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -16 dBm: ran through, mode 1 at the end, sg13_lv 1.350 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.335 V (xdut.xana.xcore.x45), 0 SOA warnings
    at -15 dBm: ran through, mode 1 at the end, sg13_lv 1.351 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.418 V (xdut.xana.xcore.x45), 0 SOA warnings
    at -14 dBm: ran through, mode 1 at the end, sg13_lv 1.349 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.519 V (xdut.xana.xcore.x45), 0 SOA warnings
    at -13 dBm: ran through, mode 1 at the end, sg13_lv 1.352 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.623 V (xdut.xana.xcore.x45), 16 SOA warnings
    at -12 dBm: ran through, mode 1 at the end, sg13_lv 1.352 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.747 V (xdut.xana.xcore.x45), 124 SOA warnings
    at -11 dBm: ran through, mode 1 at the end, sg13_lv 1.352 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.921 V (xdut.xana.xcore.x45), 1000 SOA warnings
    at -10 dBm: stopped: ngspice exited with 1 in burst_m10; see /work/h3/build/signoff/burst_fast_hot/spec/burst/fast_hot/burst_m10.log
    burst_dbm = -11
    lv_max_v = 1.35166
    vce_max_v = 1.9214
    soa_warnings = 1000
    end_mode = 1
