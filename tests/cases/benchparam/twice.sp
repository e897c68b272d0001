twice: a fill count given twice
.param slices = 400
.param fills  = {floor((10 * slices + 23) / 24)}
.param fills  = 0
.end
