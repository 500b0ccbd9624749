* ============================================================================
* gateload.inc  switch gate load of one boosted line
* ============================================================================
* the line's switches as one device of their total gate width, channel on 0.6 V through 300 ohm
.subckt gateload line w=10u
xm ch line ch 0 sg13_lv_nmos w={w} l=0.13u ng={max(1,floor(w/5u))}
r ch mid 300
vmid mid 0 0.6
.ends
