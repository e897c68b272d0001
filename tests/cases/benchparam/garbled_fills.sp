garbled_fills: a fill count whose expression does not close
.param slices = 400
.param fills  = {floor((10 * slices + 23 / 24)}
.end
