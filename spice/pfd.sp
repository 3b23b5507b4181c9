* pfd: tri-state phase-frequency detector with reset delay, instances only
.subckt pfd ref div up upb dn dnb vddl vss

Xup ref rst up upb vddl vss pfd_half
Xdn div rst dn dnb vddl vss pfd_half
Xrst upb dnb rst vddl vss pfd_reset
.ends pfd
