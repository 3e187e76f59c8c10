gm/id characterisation of one device at one corner
.lib @LIB@ @CORNER@
.temp @TEMP@

.param lval = 1
.param wval = 5

* a pfet is driven with negative gate and drain voltages against its grounded source and bulk
vd d 0 dc 0.6
vg g 0 dc 0.6 ac 1
xm d g 0 0 @DEVICE@ w = {wval} l = {lval} nf = 1
+ ad = {wval*0.29} as = {wval*0.29} pd = {2*(wval+0.29)} ps = {2*(wval+0.29)}

* drain current as a voltage for .noise, 1 kV per A
hsense hn 0 vd 1000

.save all @m.xm.m@DEVICE@[id] @m.xm.m@DEVICE@[gm] @m.xm.m@DEVICE@[gds] @m.xm.m@DEVICE@[cgg]
.options sparse
