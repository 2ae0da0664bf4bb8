# BUFFER
[buffer.pair]
device = "nfet_01v8"
width = 0.42
length = 0.5
count = 1

[buffer.mirror_diode]
device = "pfet_01v8_lvt"
width = 0.42
length = 1
count = 1

[buffer.mirror_output]
device = "pfet_01v8_lvt"
width = 0.42
length = 1
count = 1

[buffer.tail]
device = "nfet_01v8_lvt"
width = 4
length = 4
count = 1

[buffer.inverter_n]
device = "nfet_01v8"
width = 0.42
length = 0.15
count = 1

[buffer.inverter_p]
device = "pfet_01v8"
width = 0.42
length = 0.15
count = 1

[buffer.gate_n]
device = "nfet_01v8"
width = 0.42
length = 0.15
count = 1

[buffer.gate_p]
device = "pfet_01v8"
width = 0.42
length = 0.15
count = 1

[buffer.driver_n]
device = "nfet_01v8"
width = 0.84
length = 0.15
count = 1

[buffer.driver_p]
device = "pfet_01v8"
width = 2.52
length = 0.15
count = 1
