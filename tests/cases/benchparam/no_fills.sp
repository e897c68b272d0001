no_fills: a bench line without the fill count
.param slices = 400
.param taps   = {floor(slices / 5)}
.end
