combiner overload recovery under ambient light: 2 mA pulse on input 1, 50 uA dc on every input
.include overload.sp

* the same deck with light on every input, run to just before the source's second pulse
.param ambient=50u stop=1010n
.end
