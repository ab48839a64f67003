# Two closed rings around the NMOS pair: the inner one N+ and on no net, the outer one P+ on VSS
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
tap = [{ frame = [-1000, -1000, 4000, 2000], width = 170 }, { frame = [-2000, -2000, 5000, 3000], width = 170 }]
nsdm = [{ frame = [-1000, -1000, 4000, 2000], width = 420 }]
psdm = [{ frame = [-2000, -2000, 5000, 3000], width = 420 }]
li = [{ frame = [-1000, -1000, 4000, 2000], width = 170 }, { frame = [-2000, -2000, 5000, 3000], width = 170 }]
met1 = [{ frame = [-1000, -1000, 4000, 2000], width = 230 }, { frame = [-2000, -2000, 5000, 3000], width = 230 }]
licon = [[-85, -1085, 85, -915], [-85, -2085, 85, -1915]]
mcon = [[915, -1085, 1085, -915], [915, -2085, 1085, -1915]]
labels = [["met1", "VSS", 1500, -2000]]
