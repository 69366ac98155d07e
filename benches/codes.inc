* Static code pins of frotx_tx from the parameters drv_count, cap_code, bias_code and units

.param drv_count=4 cap_code=32 bias_code=32 units=255
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

* DCO DRIVE, thermometer
vdrv6 drv6 0 {vdd*(drv_count > 6)}
vdrv5 drv5 0 {vdd*(drv_count > 5)}
vdrv4 drv4 0 {vdd*(drv_count > 4)}
vdrv3 drv3 0 {vdd*(drv_count > 3)}
vdrv2 drv2 0 {vdd*(drv_count > 2)}
vdrv1 drv1 0 {vdd*(drv_count > 1)}
vdrv0 drv0 0 {vdd*(drv_count > 0)}

* DCO CAPACITORS, binary
vcap5 cap5 0 {vdd*bit(cap_code, 5)}
vcap4 cap4 0 {vdd*bit(cap_code, 4)}
vcap3 cap3 0 {vdd*bit(cap_code, 3)}
vcap2 cap2 0 {vdd*bit(cap_code, 2)}
vcap1 cap1 0 {vdd*bit(cap_code, 1)}
vcap0 cap0 0 {vdd*bit(cap_code, 0)}

* BIAS, binary
vcode5 code5 0 {vdd*bit(bias_code, 5)}
vcode4 code4 0 {vdd*bit(bias_code, 4)}
vcode3 code3 0 {vdd*bit(bias_code, 3)}
vcode2 code2 0 {vdd*bit(bias_code, 2)}
vcode1 code1 0 {vdd*bit(bias_code, 1)}
vcode0 code0 0 {vdd*bit(bias_code, 0)}

* PA UNITS, weights 8 8 4 4 2 2 1 1
vunit7 unit7 0 {vdd*bit(units, 7)}
vunit6 unit6 0 {vdd*bit(units, 6)}
vunit5 unit5 0 {vdd*bit(units, 5)}
vunit4 unit4 0 {vdd*bit(units, 4)}
vunit3 unit3 0 {vdd*bit(units, 3)}
vunit2 unit2 0 {vdd*bit(units, 2)}
vunit1 unit1 0 {vdd*bit(units, 1)}
vunit0 unit0 0 {vdd*bit(units, 0)}
