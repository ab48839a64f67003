# The closed ring around MA alone, with MB drawn outside it
top = "pair"
pairs = [["MA", "MB"]]

[cells.pair_MA]
diff = [[0, 0, 1000, 1000]]
nsdm = [[-125, -125, 1125, 1125]]

[cells.pair_MB]
diff = [[0, 0, 1000, 1000]]
nsdm = [[-125, -125, 1125, 1125]]

[cells.pair]
instances = [["pair_MA", 0, 0], ["pair_MB", 6000, 0]]
tap = [{ frame = [-1000, -1000, 2000, 2000], width = 170 }]
psdm = [{ frame = [-1000, -1000, 2000, 2000], width = 420 }]
li = [{ frame = [-1000, -1000, 2000, 2000], width = 170 }]
met1 = [{ frame = [-1000, -1000, 2000, 2000], width = 230 }]
licon = [[-85, -1085, 85, -915], [1915, 915, 2085, 1085]]
mcon = [[915, -1085, 1085, -915]]
labels = [["met1", "VSS", 500, -1000]]
