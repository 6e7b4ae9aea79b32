# A coefficient file of format 1, with made-up figures and a record that matches no kit
[record]
format = 0
kit = "sky130A"
models = "0000000000000000000000000000000000000000000000000000000000000000"
ngspice = "ngspice-45"

[record.corner]
name = "tt_room"
process = "tt"
vdd = 1.2
temp = 27.0
res = "nom"
cap = "nom"

[record.settings]
seed = 1
pairs = 200
decks = 8
areas = [[1.0, 1.0], [4.0, 4.0]]
vgs = 0.9
vds = 0.6
step = 0.01

[nfet_01v8_lvt]
a_vt_mv_um = 7.5
a_beta_percent_um = 0.25
correlation = -1.0

[pfet_01v8_lvt]
a_vt_mv_um = 15.0
a_beta_percent_um = 2.0
correlation = 1.0
