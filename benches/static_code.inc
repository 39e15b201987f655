* ----------------------------------------------------------------------------
* static_code.inc    Static control inputs of the armed analog part
* ----------------------------------------------------------------------------

* The deck sets the parameter code, which both channels take. Each input is
* a buffer output on vcore through 100 ohm, with the divider connected, the
* OV channel on and reference, hysteresis and search off.
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}

Et0        bit0_level  0 vcore 0 {bit0}
Et1        bit1_level  0 vcore 0 {bit1}
Et2        bit2_level  0 vcore 0 {bit2}
Et3        bit3_level  0 vcore 0 {bit3}
Et4        bit4_level  0 vcore 0 {bit4}
Rt0        c_uv0      bit0_level  100
Rt1        c_uv1      bit1_level  100
Rt2        c_uv2      bit2_level  100
Rt3        c_uv3      bit3_level  100
Rt4        c_uv4      bit4_level  100
Ro0        c_ov0      bit0_level  100
Ro1        c_ov1      bit1_level  100
Ro2        c_ov2      bit2_level  100
Ro3        c_ov3      bit3_level  100
Ro4        c_ov4      bit4_level  100
Rdiv       c_div      vcore       100
Rref_sel   c_ref      0           100
Rhyst      c_hyst     0           100
Rsearch    c_search   0           100
Rovoff     c_ovoff    0           100
