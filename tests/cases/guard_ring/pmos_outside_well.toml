# The PMOS ring of pmos_closed.toml with the n-well ending inside it
top = "pair"
pairs = [["MA", "MB"]]

[cells.pair_MA]
diff = [[0, 0, 1000, 1000]]
psdm = [[-125, -125, 1125, 1125]]

[cells.pair_MB]
diff = [[0, 0, 1000, 1000]]
psdm = [[-125, -125, 1125, 1125]]

[cells.pair]
instances = [["pair_MA", 0, 0], ["pair_MB", 2000, 0]]
nwell = [[-1500, -500, 4500, 2500]]
tap = [{ frame = [-1000, -1000, 4000, 2000], width = 170 }]
nsdm = [{ frame = [-1000, -1000, 4000, 2000], width = 420 }]
li = [{ frame = [-1000, -1000, 4000, 2000], width = 170 }]
met1 = [{ frame = [-1000, -1000, 4000, 2000], width = 230 }]
licon = [[-85, -1085, 85, -915]]
mcon = [[915, -1085, 1085, -915]]
via1 = [[1425, -1075, 1575, -925]]
met2 = [[1350, -3000, 1650, -850]]
labels = [["met2", "VDD", 1500, -2500]]
