* input_pair with its B device missing, which the offset bench must refuse
.subckt input_pair da db ga gb s bulk
XD1 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XD2 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA1 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA2 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA3 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA4 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA5 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA6 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA7 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XA8 da ga s bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XD3 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
XD4 bulk bulk bulk bulk sky130_fd_pr__pfet_01v8_lvt w=25 l=1
.ends input_pair
