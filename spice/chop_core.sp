* Chopper core
.include chop_in.sp
.include gm_stage.sp

.subckt chop_core inp inn outp outn phi1 phi1_b phi2 phi2_b vdd vss pbias vcn vcp vcm vsw
xchop inp inn gatep gaten phi1 phi1_b phi2 phi2_b vdd vss chop_in

* Name the stage's tails, sources and fold nodes at this level, so that benches reach them in the drawn core too
xstage gatep gaten outp outn vdd vss pbias vcn vcp vcm vsw cmfb cmfb tail sourcep sourcen foldp foldn ntail nsourcep nsourcen gm_stage
.ends chop_core
