.subckt tiny_buf A Z
M1 Z A 0 0 nfet_01v8
