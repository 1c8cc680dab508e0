# pair_n as the sizer sized it at commit 7464fc4 (build/sizing.json), kept as a
# test case of the layout check's gate areas on a drawn pair.

[pair_n]
device = "nfet_01v8_lvt"
l_um = 2.0
fingers = 32
body = "VSS"
