# The closed ring with its VSS label on a met1 shape of its own, off the ring
top = "pair"
pairs = [["MA", "MB"]]

[cells.pair_MA]
diff = [[0, 0, 1000, 1000]]
nsdm = [[-125, -125, 1125, 1125]]

[cells.pair_MB]
diff = [[0, 0, 1000, 1000]]
nsdm = [[-125, -125, 1125, 1125]]

[cells.pair]
instances = [["pair_MA", 0, 0], ["pair_MB", 2000, 0]]
tap = [{ frame = [-1000, -1000, 4000, 2000], width = 170 }]
psdm = [{ frame = [-1000, -1000, 4000, 2000], width = 420 }]
li = [{ frame = [-1000, -1000, 4000, 2000], width = 170 }]
met1 = [{ frame = [-1000, -1000, 4000, 2000], width = 230 }, [5000, -1000, 6000, 0]]
licon = [[-85, -1085, 85, -915], [1915, 1915, 2085, 2085]]
mcon = [[915, -1085, 1085, -915]]
labels = [["met1", "VSS", 5500, -500]]
