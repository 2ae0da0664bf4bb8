[pair]
device = "nfet_01v8_lvt"
width = 0.42
length = 0.5
count = 2

[diode]
device = "nfet_01v8_lvt"
width = 2
length = 0.5
count = 16
well = "source"

[load]
device = "pfet_01v8_lvt"
width = 4
length = 4
count = 4
well = "source"

[replica_diode]
device = "nfet_01v8_lvt"
width = 2
length = 0.5
count = 4
well = "source"

[replica_load]
device = "pfet_01v8_lvt"
width = 4
length = 4
count = 2
well = "source"

[replica_sink]
device = "nfet_01v8_lvt"
width = 2
length = 4
count = 1

[mirror_input]
device = "nfet_01v8_lvt"
width = 2
length = 4
count = 8

[mirror_tail]
device = "nfet_01v8_lvt"
width = 2
length = 4
count = 6

[branch.mi1]
device = "nfet_01v8_lvt"
width = 6
length = 0.5
count = 1
drain = "vbn"
gate = "vbn"
source = "vss"

[branch.mi3]
device = "nfet_01v8_lvt"
width = 8
length = 1
count = 2
drain = "iref"
gate = "vdd"
source = "vbn"
