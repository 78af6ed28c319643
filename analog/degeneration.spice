* Degeneration resistor
* Written by analog/degeneration.py from DEGENERATION in model/design.py. Edit those, not this file.

.subckt degeneration top bottom vss
XR1 top r1 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR10 r9 r10 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR11 r10 r11 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR12 r11 r12 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR13 r12 r13 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR14 r13 r14 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR15 r14 r15 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR16 r15 r16 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR17 r16 r17 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR18 r17 r18 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR19 r18 r19 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR20 r19 r20 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR21 r20 r21 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR22 r21 r22 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR23 r22 r23 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR24 r23 r24 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR25 r24 r25 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR26 r25 r26 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR27 r26 r27 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR28 r27 r28 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR29 r28 r29 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR30 r29 r30 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR31 r30 r31 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR32 r31 r32 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR33 r32 r33 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR34 r33 r34 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR35 r34 r35 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR36 r35 r36 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR37 r36 r37 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR38 r37 r38 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR39 r38 r39 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR40 r39 r40 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR41 r40 r41 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR42 r41 r42 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR43 r42 r43 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR44 r43 r44 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR45 r44 r45 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR46 r45 r46 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR47 r46 r47 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR48 r47 r48 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR49 r48 r49 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR50 r49 r50 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR51 r50 r51 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR52 r51 r52 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR53 r52 r53 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR54 r53 r54 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR55 r54 r55 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR56 r55 r56 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR57 r56 r57 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR58 r57 r58 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR59 r58 r59 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR60 r59 r60 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR61 r60 r61 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR62 r61 r62 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR63 r62 r63 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR64 r63 r64 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XR65 r64 r65 vss sky130_fd_pr__res_high_po w=2.85 l=0.51
XRG1 r65 bottom sky130_fd_pr__res_generic_po w=2 l=42
.ends degeneration
