static: static supply current of each logic cell, input low and high
* ------------------------------------------------------------------------------
* static.sp    static supply current against the input state
* ------------------------------------------------------------------------------

.param source_high = 0

* ------------------------------------------------------------------------------
* Supply, bias slice and driver
* ------------------------------------------------------------------------------
* The driver gives every cell the input levels that an x1 stage drives. It
* inverts, so its source at 0 V puts the cells' inputs at V_OH, and at
* 0.72 VDD puts them at V_OL.
vdd    vdd 0 {vdd}
xbias  vdd 0 vbp vbc csl_bias_ref
vin    in  0 {source_high * 0.72 * vdd}
xdrive in  a vdd 0 vbp vbc csl_inv_x1

* ------------------------------------------------------------------------------
* Cells under test, each on its own supply
* ------------------------------------------------------------------------------
vinv   vdd dinv  0
xinv   a   yinv  dinv  0 vbp vbc csl_inv_x1
vbuf   vdd dbuf  0
xbuf   a   ybuf  dbuf  0 vbp vbc csl_buf_x2
vcmos  vdd dcmos 0
xcmos  a   ycmos dcmos 0 vbp vbc csl2cmos_x1

.control
set num_threads = 1
set numdgt = 8
option noinit

echo "cell state current" > static.txt
foreach source_high 0 1
  if $source_high = 0
    set state = high
  else
    set state = low
  end
  alterparam source_high = $source_high
  reset
  op
  echo "csl_inv_x1 $state $&i(vinv)" >> static.txt
  echo "csl_buf_x2 $state $&i(vbuf)" >> static.txt
  echo "csl2cmos_x1 $state $&i(vcmos)" >> static.txt
  destroy all
end
.endc

.end
