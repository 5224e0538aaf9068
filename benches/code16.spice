* code16: trim code 16 on the code pins
Vcode0 code_in0 0 0
Vcode1 code_in1 0 0
Vcode2 code_in2 0 0
Vcode3 code_in3 0 0
Vcode4 code_in4 0 {vdd}
