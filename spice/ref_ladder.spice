* ---------------------------------------------------------------------------
* ref_ladder.spice  threshold ladder across VREF
* ---------------------------------------------------------------------------
.subckt ref_ladder vref pd ref tap1 tap2 tap3 vdd vss

* ---------------------------------------------------------------------------
* Power-down switch
* ---------------------------------------------------------------------------
* The comparators take ref, above the switch, so the switch drop leaves
* every tap an exact fraction of the ladder.
XPDI    pdb    pd     vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
XNDI    pdb    pd     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XNSW    ref    pdb    vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
* 60 equal units of about 1.8 kohm, 4.9 uA from VREF; taps at 8, 15 and 28
XR1     ref    r1     vss    rppd w=1u l=7u b=0
XR2     r1     r2     vss    rppd w=1u l=7u b=0
XR3     r2     r3     vss    rppd w=1u l=7u b=0
XR4     r3     r4     vss    rppd w=1u l=7u b=0
XR5     r4     r5     vss    rppd w=1u l=7u b=0
XR6     r5     r6     vss    rppd w=1u l=7u b=0
XR7     r6     r7     vss    rppd w=1u l=7u b=0
XR8     r7     tap1   vss    rppd w=1u l=7u b=0
XR9     tap1   r9     vss    rppd w=1u l=7u b=0
XR10    r9     r10    vss    rppd w=1u l=7u b=0
XR11    r10    r11    vss    rppd w=1u l=7u b=0
XR12    r11    r12    vss    rppd w=1u l=7u b=0
XR13    r12    r13    vss    rppd w=1u l=7u b=0
XR14    r13    r14    vss    rppd w=1u l=7u b=0
XR15    r14    tap2   vss    rppd w=1u l=7u b=0
XR16    tap2   r16    vss    rppd w=1u l=7u b=0
XR17    r16    r17    vss    rppd w=1u l=7u b=0
XR18    r17    r18    vss    rppd w=1u l=7u b=0
XR19    r18    r19    vss    rppd w=1u l=7u b=0
XR20    r19    r20    vss    rppd w=1u l=7u b=0
XR21    r20    r21    vss    rppd w=1u l=7u b=0
XR22    r21    r22    vss    rppd w=1u l=7u b=0
XR23    r22    r23    vss    rppd w=1u l=7u b=0
XR24    r23    r24    vss    rppd w=1u l=7u b=0
XR25    r24    r25    vss    rppd w=1u l=7u b=0
XR26    r25    r26    vss    rppd w=1u l=7u b=0
XR27    r26    r27    vss    rppd w=1u l=7u b=0
XR28    r27    tap3   vss    rppd w=1u l=7u b=0
XR29    tap3   r29    vss    rppd w=1u l=7u b=0
XR30    r29    r30    vss    rppd w=1u l=7u b=0
XR31    r30    r31    vss    rppd w=1u l=7u b=0
XR32    r31    r32    vss    rppd w=1u l=7u b=0
XR33    r32    r33    vss    rppd w=1u l=7u b=0
XR34    r33    r34    vss    rppd w=1u l=7u b=0
XR35    r34    r35    vss    rppd w=1u l=7u b=0
XR36    r35    r36    vss    rppd w=1u l=7u b=0
XR37    r36    r37    vss    rppd w=1u l=7u b=0
XR38    r37    r38    vss    rppd w=1u l=7u b=0
XR39    r38    r39    vss    rppd w=1u l=7u b=0
XR40    r39    r40    vss    rppd w=1u l=7u b=0
XR41    r40    r41    vss    rppd w=1u l=7u b=0
XR42    r41    r42    vss    rppd w=1u l=7u b=0
XR43    r42    r43    vss    rppd w=1u l=7u b=0
XR44    r43    r44    vss    rppd w=1u l=7u b=0
XR45    r44    r45    vss    rppd w=1u l=7u b=0
XR46    r45    r46    vss    rppd w=1u l=7u b=0
XR47    r46    r47    vss    rppd w=1u l=7u b=0
XR48    r47    r48    vss    rppd w=1u l=7u b=0
XR49    r48    r49    vss    rppd w=1u l=7u b=0
XR50    r49    r50    vss    rppd w=1u l=7u b=0
XR51    r50    r51    vss    rppd w=1u l=7u b=0
XR52    r51    r52    vss    rppd w=1u l=7u b=0
XR53    r52    r53    vss    rppd w=1u l=7u b=0
XR54    r53    r54    vss    rppd w=1u l=7u b=0
XR55    r54    r55    vss    rppd w=1u l=7u b=0
XR56    r55    r56    vss    rppd w=1u l=7u b=0
XR57    r56    r57    vss    rppd w=1u l=7u b=0
XR58    r57    r58    vss    rppd w=1u l=7u b=0
XR59    r58    r59    vss    rppd w=1u l=7u b=0
XR60    r59    vref   vss    rppd w=1u l=7u b=0
.ends ref_ladder
