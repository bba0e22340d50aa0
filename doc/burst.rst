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

These results come from runs of the burst bench collected by `scripts/burst_record.py --collect typical=build/signoff/burst_typical slow_cold=build/signoff/burst_slow_cold fast_hot=build/signoff/burst_fast_hot fast_hot=build/signoff/burst_fast_hot_low --note 'The runs were made on commit 4b0fd06 with reltol 1e-3, typical and slow_cold by make burst with levels from -14 dBm, fast_hot twice, first by make burst from -14 dBm and then with BURST_LEVELS_DBM='"'"'-20 -18 -16'"'"'. The bench of that commit also judged the controller'"'"'s boundary buffers, which the fast_hot lines name as the worst sg13_lv devices. The -14 dBm burst that stopped at fast_hot ran through at reltol 1e-4 with a 2 ns edge in a copy of the deck (design notes 7.7).'`. Each run names its own command and corner below.

The runs were made on commit 4b0fd06 with reltol 1e-3, typical and slow_cold by make burst with levels from -14 dBm, fast_hot twice, first by make burst from -14 dBm and then with BURST_LEVELS_DBM='-20 -18 -16'. The bench of that commit also judged the controller's boundary buffers, which the fast_hot lines name as the worst sg13_lv devices. The -14 dBm burst that stopped at fast_hot ran through at reltol 1e-4 with a 2 ns edge in a copy of the deck (design notes 7.7).

typical
-------

Command (in build/signoff/burst_typical): ``cd /work/main && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -14 dBm: ran through, mode 1 at the end, sg13_lv 1.420 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.519 V (xdut.xana.xcore.x37), 0 SOA warnings
    at -12 dBm: ran through, mode 1 at the end, sg13_lv 1.725 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.694 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -10 dBm: ran through, mode 1 at the end, sg13_lv 2.035 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.954 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -8 dBm: ran through, mode 1 at the end, sg13_lv 2.249 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.110 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -6 dBm: ran through, mode 1 at the end, sg13_lv 2.416 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.214 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -4 dBm: ran through, mode 1 at the end, sg13_lv 2.588 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.315 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -2 dBm: ran through, mode 1 at the end, sg13_lv 2.767 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.389 V (xdut.xana.xcore.x37), 2000 SOA warnings
    at 0 dBm: ran through, mode 1 at the end, sg13_lv 2.950 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.459 V (xdut.xana.xcore.x37), 2000 SOA warnings
    burst_dbm = 0
    lv_max_v = 2.94974
    vce_max_v = 2.45919
    soa_warnings = 2000
    end_mode = 1

slow_cold
---------

Command (in build/signoff/burst_slow_cold): ``cd /work/main && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -14 dBm: ran through, mode 1 at the end, sg13_lv 1.727 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.646 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -12 dBm: ran through, mode 1 at the end, sg13_lv 1.968 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 1.873 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -10 dBm: ran through, mode 1 at the end, sg13_lv 2.201 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.059 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -8 dBm: ran through, mode 1 at the end, sg13_lv 2.346 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.146 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -6 dBm: ran through, mode 1 at the end, sg13_lv 2.476 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.231 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -4 dBm: ran through, mode 1 at the end, sg13_lv 2.614 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.314 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at -2 dBm: ran through, mode 1 at the end, sg13_lv 2.719 V (xdut.xana.xdet.xnoff3), npn13G2 Vce 2.355 V (xdut.xana.xcore.x37), 1000 SOA warnings
    at 0 dBm: stopped: ngspice exited with 1 in burst_p0; see /work/main/build/signoff/burst_slow_cold/spec/burst/slow_cold/burst_p0.log
    burst_dbm = -2
    lv_max_v = 2.71901
    vce_max_v = 2.35537
    soa_warnings = 1000
    end_mode = 1

fast_hot
--------

Command (in build/signoff/burst_fast_hot): ``cd /work/main && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    burst: no burst level ran through; stopped: ngspice exited with 1 in burst_m14; see /work/main/build/signoff/burst_fast_hot/spec/burst/fast_hot/burst_m14.log

fast_hot
--------

Command (in build/signoff/burst_fast_hot_low): ``cd /work/main && bash -e -o pipefail -c 'python3 -m sniffhold.burst'``

::

    at -20 dBm: ran through, mode 1 at the end, sg13_lv 1.378 V (xdut.xctl.xout_mode0.xn1), npn13G2 Vce 1.073 V (xdut.xana.xcore.xq2_1), 0 SOA warnings
    at -18 dBm: ran through, mode 1 at the end, sg13_lv 1.377 V (xdut.xctl.xout_mode0.xn1), npn13G2 Vce 1.172 V (xdut.xana.xcore.x37), 0 SOA warnings
    at -16 dBm: ran through, mode 1 at the end, sg13_lv 1.381 V (xdut.xctl.xout_mode1.xn1), npn13G2 Vce 1.282 V (xdut.xana.xcore.x37), 0 SOA warnings
    burst_dbm = -16
    lv_max_v = 1.38078
    vce_max_v = 1.28246
    soa_warnings = 0
    end_mode = 1
