* code pins held at the code parameter
vtc0 tc0_pin 0 {vdd*(code - 2*floor(code/2))}
vtc1 tc1_pin 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtc2 tc2_pin 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtc3 tc3_pin 0 {vdd*floor(code/8)}
