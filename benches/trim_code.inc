* Trim code from one source
* Each bit is read off the value of CODE, so one alter of VCODE sets a whole code.
* VINDEX adds 0, 1, 2, 4, 8, 16 or 32 to it, so that one DC sweep of VINDEX from
* code 0 sets each bit alone.
VCODE codeset 0 32
VINDEX index 0 0
BCODE code 0 V = v(codeset) + pwl(v(index), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32)
BT0 trim0 0 V = {vdd}*(floor(v(code)/1 + 0.25) - 2*floor(v(code)/2 + 0.125))
BT1 trim1 0 V = {vdd}*(floor(v(code)/2 + 0.125) - 2*floor(v(code)/4 + 0.0625))
BT2 trim2 0 V = {vdd}*(floor(v(code)/4 + 0.0625) - 2*floor(v(code)/8 + 0.03125))
BT3 trim3 0 V = {vdd}*(floor(v(code)/8 + 0.03125) - 2*floor(v(code)/16 + 0.015625))
BT4 trim4 0 V = {vdd}*(floor(v(code)/16 + 0.015625) - 2*floor(v(code)/32 + 0.0078125))
BT5 trim5 0 V = {vdd}*(floor(v(code)/32 + 0.0078125) - 2*floor(v(code)/64 + 0.00390625))
