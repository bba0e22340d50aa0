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

These results come from runs of the burst bench collected by `scripts/burst_record.py --collect typical=build/signoff/burst_typical slow_cold=build/signoff/burst_slow_cold fast_hot=build/signoff/burst_fast_hot_m14 fast_hot=build/signoff/burst_fast_hot_low --note 'The runs were made on commit 1aa1dd4 with reltol 1e-3 and the levels set by BURST_LEVELS_DBM, -14 and -12 dBm at typical and slow_cold, -14 and -12 dBm and then -16 and -15 dBm at fast_hot, so no level above -12 dBm was tried. The sg13_lv devices on the detector'"'"'s node a stay within 1.32 V at -14 dBm at typical and slow_cold and at -12 dBm at typical. The fast_hot lines name the bias mirror'"'"'s decoder, whose nodes undershoot ground when the mode steps. The -14 and -15 dBm bursts at fast_hot stop in an off stage-2 unit, as the -14 dBm burst did before the limiter (design notes 7.7); the first of those runs was made in build/signoff/burst_fast_hot and moved afterwards.'`. Each run names its own command and corner below.

The runs were made on commit 1aa1dd4 with reltol 1e-3 and the levels set by BURST_LEVELS_DBM, -14 and -12 dBm at typical and slow_cold, -14 and -12 dBm and then -16 and -15 dBm at fast_hot, so no level above -12 dBm was tried. The sg13_lv devices on the detector's node a stay within 1.32 V at -14 dBm at typical and slow_cold and at -12 dBm at typical. The fast_hot lines name the bias mirror's decoder, whose nodes undershoot ground when the mode steps. The -14 and -15 dBm bursts at fast_hot stop in an off stage-2 unit, as the -14 dBm burst did before the limiter (design notes 7.7); the first of those runs was made in build/signoff/burst_fast_hot and moved afterwards.

typical
-------

Command (in build/signoff/burst_typical): ``cd /work/h1 && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -14 dBm: ran through, mode 1 at the end, sg13_lv 1.238 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.518 V (xdut.xana.xcore.x37), 0 SOA warnings
    at -12 dBm: ran through, mode 1 at the end, sg13_lv 1.297 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.693 V (xdut.xana.xcore.x37), 1000 SOA warnings
    burst_dbm = -12
    lv_max_v = 1.29719
    vce_max_v = 1.69341
    soa_warnings = 1000
    end_mode = 1

slow_cold
---------

Command (in build/signoff/burst_slow_cold): ``cd /work/h1 && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -14 dBm: ran through, mode 1 at the end, sg13_lv 1.315 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.633 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -12 dBm: ran through, mode 1 at the end, sg13_lv 1.467 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.837 V (xdut.xana.xcore.x37), 1000 SOA warnings
    burst_dbm = -12
    lv_max_v = 1.46719
    vce_max_v = 1.8371
    soa_warnings = 1000
    end_mode = 1

fast_hot
--------

Command (in build/signoff/burst_fast_hot_m14): ``cd /work/h1 && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    burst: no burst level ran through; stopped: ngspice exited with 1 in burst_m14; see /work/h1/build/signoff/burst_fast_hot/spec/burst/fast_hot/burst_m14.log

fast_hot
--------

Command (in build/signoff/burst_fast_hot_low): ``cd /work/h1 && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -16 dBm: ran through, mode 1 at the end, sg13_lv 1.346 V (xdut.xana.xbias.xpn3), npn13G2 Vce 1.285 V (xdut.xana.xcore.x37), 0 SOA warnings
    at -15 dBm: stopped: ngspice exited with 1 in burst_m15; see /work/h1/build/signoff/burst_fast_hot_low/spec/burst/fast_hot/burst_m15.log
    burst_dbm = -16
    lv_max_v = 1.3464
    vce_max_v = 1.28537
    soa_warnings = 0
    end_mode = 1
