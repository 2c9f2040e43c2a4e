* ==============================================================================
* code_inputs.spice  Code pins held from vddd
* ==============================================================================

* The code is set by .param code before this file is read, and each pin is
* driven through 2 kohm from a source that follows vddd.

Ecode5  code5_drive  0  vddd  0  {floor(code/32)}
Ecode4  code4_drive  0  vddd  0  {floor(code/16) - 2*floor(code/32)}
Ecode3  code3_drive  0  vddd  0  {floor(code/8) - 2*floor(code/16)}
Ecode2  code2_drive  0  vddd  0  {floor(code/4) - 2*floor(code/8)}
Ecode1  code1_drive  0  vddd  0  {floor(code/2) - 2*floor(code/4)}
Ecode0  code0_drive  0  vddd  0  {code - 2*floor(code/2)}

Rcode5  code5_drive  code5  2k
Rcode4  code4_drive  code4  2k
Rcode3  code3_drive  code3  2k
Rcode2  code2_drive  code2  2k
Rcode1  code1_drive  code1  2k
Rcode0  code0_drive  code0  2k
