* model_routes_garbled.spice  drawn routes with a garbled lane2 strip
.subckt routes out com a1 a2 a3 a4 lane1 lane2 lane3 lane4 cap1 cap2 cap3 cap4
lfeed    out     mfeed    37.67p
rfeed    mfeed   com      0.3698
lcom1    com     mcom1    102.03p
rcom1    mcom1   a1       0.8570
llane1   lane1   mlane1   78.83p
rlane1   mlane1  cap1     0.6951
lcom2    com     mcom2    102.03p
rcom2    mcom2   a2       0.8570
llane2   lane2   mlane2   7l.2Op
rlane2   mlane2  cap2     0.6120
lcom3    com     mcom3    102.03p
rcom3    mcom3   a3       0.8570
llane3   mlane3  lane3    90.40p
rlane3   cap3    mlane3   0.8250
lcom4    com     mcom4    102.03p
rcom4    mcom4   a4       0.8570
llane4   lane4   mlane4   84.60p
rlane4   mlane4  cap4     0.7510
kcom1_lane1   lcom1   llane1   -0.65897
kfeed_lane3   lfeed   llane3   -0.07147
.ends routes
