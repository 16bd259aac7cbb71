* input_pair as the first step drew it: abba, dummies on diffusion islands of their own with every
* terminal on bulk. Each finger's sa and sb are the distances to its island's ends in that layout's GDS.
.subckt input_pair da db ga gb s bulk
XD1 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=0.265 sb=1.545
XD2 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=1.545 sb=0.265
XA1 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=0.265 sb=19.465
XA2 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=1.545 sb=18.185
XB1 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=2.825 sb=16.905
XB2 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=4.105 sb=15.625
XB3 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=5.385 sb=14.345
XB4 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=6.665 sb=13.065
XA3 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=7.945 sb=11.785
XA4 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=9.225 sb=10.505
XA5 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=10.505 sb=9.225
XA6 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=11.785 sb=7.945
XB5 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=13.065 sb=6.665
XB6 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=14.345 sb=5.385
XB7 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=15.625 sb=4.105
XB8 db gb s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=16.905 sb=2.825
XA7 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=18.185 sb=1.545
XA8 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=19.465 sb=0.265
XD3 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=0.265 sb=1.545
XD4 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1 sa=1.545 sb=0.265
.ends input_pair
