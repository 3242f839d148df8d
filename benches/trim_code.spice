* ----------------------------------------------------------------------------
* trim_code.spice    Static fo trim code on TRIM_L4..TRIM_L0
* ----------------------------------------------------------------------------
* A one follows the deck's vddl node, because the 1.2 V logic that sets the
* code loses its outputs with VDDL. trim is 17, the default code, unless a
* deck or run sets it.

.param trim = 17
.param trim_bit4 = {floor(trim/16) - 2*floor(trim/32)}
.param trim_bit3 = {floor(trim/8) - 2*floor(trim/16)}
.param trim_bit2 = {floor(trim/4) - 2*floor(trim/8)}
.param trim_bit1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim_bit0 = {trim - 2*floor(trim/2)}
BTRIM4 trim_src4 0         v = {trim_bit4}*v(vddl)
BTRIM3 trim_src3 0         v = {trim_bit3}*v(vddl)
BTRIM2 trim_src2 0         v = {trim_bit2}*v(vddl)
BTRIM1 trim_src1 0         v = {trim_bit1}*v(vddl)
BTRIM0 trim_src0 0         v = {trim_bit0}*v(vddl)
RTRIM4 trim_src4 trim_l4   1k
RTRIM3 trim_src3 trim_l3   1k
RTRIM2 trim_src2 trim_l2   1k
RTRIM1 trim_src1 trim_l1   1k
RTRIM0 trim_src0 trim_l0   1k
