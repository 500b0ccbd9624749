* ============================================================================
* line_loads.inc  switch gate load of each boosted line
* ============================================================================
.include gateload.inc
xgp1a  p1a gateload w=50u
xge1   e1  gateload w=100u
xgo1   o1  gateload w=100u
xge2   e2  gateload w=245u
xgo2   o2  gateload w=245u
xge2a  e2a gateload w=70u
xgo2a  o2a gateload w=70u
xgs0   s0  gateload w=60u
xgs0a  s0a gateload w=24u
xgs1   s1  gateload w=55u
xgs1a  s1a gateload w=24u
xgd0   d0  gateload w=84u
xgd1   d1  gateload w=84u
xgd2o  d2o gateload w=84u
xgd2e  d2e gateload w=84u
xgkp   kp  gateload w=16u
xgkpa  kpa gateload w=16u
xgkc   kc  gateload w=84u
