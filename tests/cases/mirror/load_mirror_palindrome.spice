* load_mirror with its fingers in a palindrome (d1 d1 d2 d2 d1 d1 d2 d2 and its mirror image), the
* order that the mirror generator gave equal devices before they took ABBA BAAB units.
.subckt load_mirror d1 d2 g s vss
XD1 s vss s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=0.265 sb=43.585
XD2 s vss s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=2.545 sb=41.305
XM1_1 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=4.825 sb=39.025
XM1_2 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=7.105 sb=36.745
XM2_1 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=9.385 sb=34.465
XM2_2 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=11.665 sb=32.185
XM1_3 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=13.945 sb=29.905
XM1_4 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=16.225 sb=27.625
XM2_3 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=18.505 sb=25.345
XM2_4 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=20.785 sb=23.065
XM2_5 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=23.065 sb=20.785
XM2_6 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=25.345 sb=18.505
XM1_5 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=27.625 sb=16.225
XM1_6 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=29.905 sb=13.945
XM2_7 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=32.185 sb=11.665
XM2_8 d2 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=34.465 sb=9.385
XM1_7 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=36.745 sb=7.105
XM1_8 d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=39.025 sb=4.825
XD3 s vss s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=41.305 sb=2.545
XD4 s vss s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 sa=43.585 sb=0.265
.ends load_mirror
