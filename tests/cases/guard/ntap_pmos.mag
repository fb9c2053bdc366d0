magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797810657
<< nwell >>
rect -796 -562 796 562
<< pmos >>
rect -666 -500 -566 500
rect -490 -500 -390 500
rect -314 -500 -214 500
rect -138 -500 -38 500
rect 38 -500 138 500
rect 214 -500 314 500
rect 390 -500 490 500
rect 566 -500 666 500
<< pdiff >>
rect -734 486 -666 500
rect -734 -486 -720 486
rect -688 -486 -666 486
rect -734 -500 -666 -486
rect -566 486 -490 500
rect -566 -486 -544 486
rect -512 -486 -490 486
rect -566 -500 -490 -486
rect -390 486 -314 500
rect -390 -486 -368 486
rect -336 -486 -314 486
rect -390 -500 -314 -486
rect -214 486 -138 500
rect -214 -486 -192 486
rect -160 -486 -138 486
rect -214 -500 -138 -486
rect -38 486 38 500
rect -38 -486 -16 486
rect 16 -486 38 486
rect -38 -500 38 -486
rect 138 486 214 500
rect 138 -486 160 486
rect 192 -486 214 486
rect 138 -500 214 -486
rect 314 486 390 500
rect 314 -486 336 486
rect 368 -486 390 486
rect 314 -500 390 -486
rect 490 486 566 500
rect 490 -486 512 486
rect 544 -486 566 486
rect 490 -500 566 -486
rect 666 486 734 500
rect 666 -486 688 486
rect 720 -486 734 486
rect 666 -500 734 -486
<< pdiffc >>
rect -720 -486 -688 486
rect -544 -486 -512 486
rect -368 -486 -336 486
rect -192 -486 -160 486
rect -16 -486 16 486
rect 160 -486 192 486
rect 336 -486 368 486
rect 512 -486 544 486
rect 688 -486 720 486
<< poly >>
rect -666 560 -566 574
rect -666 528 -644 560
rect -588 528 -566 560
rect -666 500 -566 528
rect -490 560 -390 574
rect -490 528 -468 560
rect -412 528 -390 560
rect -490 500 -390 528
rect -314 560 -214 574
rect -314 528 -292 560
rect -236 528 -214 560
rect -314 500 -214 528
rect -138 560 -38 574
rect -138 528 -116 560
rect -60 528 -38 560
rect -138 500 -38 528
rect 38 560 138 574
rect 38 528 60 560
rect 116 528 138 560
rect 38 500 138 528
rect 214 560 314 574
rect 214 528 236 560
rect 292 528 314 560
rect 214 500 314 528
rect 390 560 490 574
rect 390 528 412 560
rect 468 528 490 560
rect 390 500 490 528
rect 566 560 666 574
rect 566 528 588 560
rect 644 528 666 560
rect 566 500 666 528
rect -666 -528 -566 -500
rect -666 -560 -644 -528
rect -588 -560 -566 -528
rect -666 -574 -566 -560
rect -490 -528 -390 -500
rect -490 -560 -468 -528
rect -412 -560 -390 -528
rect -490 -574 -390 -560
rect -314 -528 -214 -500
rect -314 -560 -292 -528
rect -236 -560 -214 -528
rect -314 -574 -214 -560
rect -138 -528 -38 -500
rect -138 -560 -116 -528
rect -60 -560 -38 -528
rect -138 -574 -38 -560
rect 38 -528 138 -500
rect 38 -560 60 -528
rect 116 -560 138 -528
rect 38 -574 138 -560
rect 214 -528 314 -500
rect 214 -560 236 -528
rect 292 -560 314 -528
rect 214 -574 314 -560
rect 390 -528 490 -500
rect 390 -560 412 -528
rect 468 -560 490 -528
rect 390 -574 490 -560
rect 566 -528 666 -500
rect 566 -560 588 -528
rect 644 -560 666 -528
rect 566 -574 666 -560
<< polycont >>
rect -644 528 -588 560
rect -468 528 -412 560
rect -292 528 -236 560
rect -116 528 -60 560
rect 60 528 116 560
rect 236 528 292 560
rect 412 528 468 560
rect 588 528 644 560
rect -644 -560 -588 -528
rect -468 -560 -412 -528
rect -292 -560 -236 -528
rect -116 -560 -60 -528
rect 60 -560 116 -528
rect 236 -560 292 -528
rect 412 -560 468 -528
rect 588 -560 644 -528
<< metal1 >>
rect -704 564 704 565
rect -704 524 -644 564
rect -588 524 -468 564
rect -412 524 -292 564
rect -236 524 -116 564
rect -60 524 60 564
rect 116 524 236 564
rect 292 524 412 564
rect 468 524 588 564
rect 644 524 704 564
rect -704 523 704 524
rect -734 485 -720 486
rect -688 485 -674 486
rect -734 -485 -724 485
rect -684 -485 -674 485
rect -734 -486 -720 -485
rect -688 -486 -674 -485
rect -558 485 -544 486
rect -512 485 -498 486
rect -558 -485 -548 485
rect -508 -485 -498 485
rect -558 -486 -544 -485
rect -512 -486 -498 -485
rect -382 485 -368 486
rect -336 485 -322 486
rect -382 -485 -372 485
rect -332 -485 -322 485
rect -382 -486 -368 -485
rect -336 -486 -322 -485
rect -206 485 -192 486
rect -160 485 -146 486
rect -206 -485 -196 485
rect -156 -485 -146 485
rect -206 -486 -192 -485
rect -160 -486 -146 -485
rect -30 485 -16 486
rect 16 485 30 486
rect -30 -485 -20 485
rect 20 -485 30 485
rect -30 -486 -16 -485
rect 16 -486 30 -485
rect 146 485 160 486
rect 192 485 206 486
rect 146 -485 156 485
rect 196 -485 206 485
rect 146 -486 160 -485
rect 192 -486 206 -485
rect 322 485 336 486
rect 368 485 382 486
rect 322 -485 332 485
rect 372 -485 382 485
rect 322 -486 336 -485
rect 368 -486 382 -485
rect 498 485 512 486
rect 544 485 558 486
rect 498 -485 508 485
rect 548 -485 558 485
rect 498 -486 512 -485
rect 544 -486 558 -485
rect 674 485 688 486
rect 720 485 734 486
rect 674 -485 684 485
rect 724 -485 734 485
rect 674 -486 688 -485
rect 720 -486 734 -485
rect -704 -524 704 -523
rect -704 -564 -644 -524
rect -588 -564 -468 -524
rect -412 -564 -292 -524
rect -236 -564 -116 -524
rect -60 -564 60 -524
rect 116 -564 236 -524
rect 292 -564 412 -524
rect 468 -564 588 -524
rect 644 -564 704 -524
rect -704 -565 704 -564
<< via1 >>
rect -644 560 -588 564
rect -644 528 -588 560
rect -644 524 -588 528
rect -468 560 -412 564
rect -468 528 -412 560
rect -468 524 -412 528
rect -292 560 -236 564
rect -292 528 -236 560
rect -292 524 -236 528
rect -116 560 -60 564
rect -116 528 -60 560
rect -116 524 -60 528
rect 60 560 116 564
rect 60 528 116 560
rect 60 524 116 528
rect 236 560 292 564
rect 236 528 292 560
rect 236 524 292 528
rect 412 560 468 564
rect 412 528 468 560
rect 412 524 468 528
rect 588 560 644 564
rect 588 528 644 560
rect 588 524 644 528
rect -724 -485 -720 485
rect -720 -485 -688 485
rect -688 -485 -684 485
rect -548 -485 -544 485
rect -544 -485 -512 485
rect -512 -485 -508 485
rect -372 -485 -368 485
rect -368 -485 -336 485
rect -336 -485 -332 485
rect -196 -485 -192 485
rect -192 -485 -160 485
rect -160 -485 -156 485
rect -20 -485 -16 485
rect -16 -485 16 485
rect 16 -485 20 485
rect 156 -485 160 485
rect 160 -485 192 485
rect 192 -485 196 485
rect 332 -485 336 485
rect 336 -485 368 485
rect 368 -485 372 485
rect 508 -485 512 485
rect 512 -485 544 485
rect 544 -485 548 485
rect 684 -485 688 485
rect 688 -485 720 485
rect 720 -485 724 485
rect -644 -528 -588 -524
rect -644 -560 -588 -528
rect -644 -564 -588 -560
rect -468 -528 -412 -524
rect -468 -560 -412 -528
rect -468 -564 -412 -560
rect -292 -528 -236 -524
rect -292 -560 -236 -528
rect -292 -564 -236 -560
rect -116 -528 -60 -524
rect -116 -560 -60 -528
rect -116 -564 -60 -560
rect 60 -528 116 -524
rect 60 -560 116 -528
rect 60 -564 116 -560
rect 236 -528 292 -524
rect 236 -560 292 -528
rect 236 -564 292 -560
rect 412 -528 468 -524
rect 412 -560 468 -528
rect 412 -564 468 -560
rect 588 -528 644 -524
rect 588 -560 644 -528
rect 588 -564 644 -560
<< metal2 >>
rect -644 564 -588 573
rect -468 564 -412 573
rect -292 564 -236 573
rect -116 564 -60 573
rect 60 564 116 573
rect 236 564 292 573
rect 412 564 468 573
rect 588 564 644 573
rect -704 524 -644 564
rect -588 524 -468 564
rect -412 524 -292 564
rect -236 524 -116 564
rect -60 524 60 564
rect 116 524 236 564
rect 292 524 412 564
rect 468 524 588 564
rect 644 524 704 564
rect -644 515 -588 524
rect -468 515 -412 524
rect -292 515 -236 524
rect -116 515 -60 524
rect 60 515 116 524
rect 236 515 292 524
rect 412 515 468 524
rect 588 515 644 524
rect -724 485 -684 494
rect -724 -494 -684 -485
rect -548 485 -508 494
rect -548 -494 -508 -485
rect -372 485 -332 494
rect -372 -494 -332 -485
rect -196 485 -156 494
rect -196 -494 -156 -485
rect -20 485 20 494
rect -20 -494 20 -485
rect 156 485 196 494
rect 156 -494 196 -485
rect 332 485 372 494
rect 332 -494 372 -485
rect 508 485 548 494
rect 508 -494 548 -485
rect 684 485 724 494
rect 684 -494 724 -485
rect -644 -524 -588 -515
rect -468 -524 -412 -515
rect -292 -524 -236 -515
rect -116 -524 -60 -515
rect 60 -524 116 -515
rect 236 -524 292 -515
rect 412 -524 468 -515
rect 588 -524 644 -515
rect -704 -564 -644 -524
rect -588 -564 -468 -524
rect -412 -564 -292 -524
rect -236 -564 -116 -524
rect -60 -564 60 -524
rect 116 -564 236 -524
rect 292 -564 412 -524
rect 468 -564 588 -524
rect 644 -564 704 -524
rect -644 -573 -588 -564
rect -468 -573 -412 -564
rect -292 -573 -236 -564
rect -116 -573 -60 -564
rect 60 -573 116 -564
rect 236 -573 292 -564
rect 412 -573 468 -564
rect 588 -573 644 -564
<< labels >>
rlabel pdiffc -704 0 -704 0 0 D0
port 1 nsew
rlabel polycont -616 544 -616 544 0 G
port 2 nsew
rlabel pdiffc -528 0 -528 0 0 S1
port 3 nsew
rlabel polycont -440 544 -440 544 0 G
port 2 nsew
rlabel pdiffc -352 0 -352 0 0 D2
port 4 nsew
rlabel polycont -264 544 -264 544 0 G
port 2 nsew
rlabel pdiffc -176 0 -176 0 0 S3
port 5 nsew
rlabel polycont -88 544 -88 544 0 G
port 2 nsew
rlabel pdiffc 0 0 0 0 0 D4
port 6 nsew
rlabel polycont 88 544 88 544 0 G
port 2 nsew
rlabel pdiffc 176 0 176 0 0 S5
port 7 nsew
rlabel polycont 264 544 264 544 0 G
port 2 nsew
rlabel pdiffc 352 0 352 0 0 D6
port 8 nsew
rlabel polycont 440 544 440 544 0 G
port 2 nsew
rlabel pdiffc 528 0 528 0 0 S7
port 9 nsew
rlabel polycont 616 544 616 544 0 G
port 2 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 5 l 0.5 m 1 nf 8 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 1 gate_ring 0 ccols 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
