* pfd: tri-state phase-frequency detector with reset delay and a clear input, instances only
.subckt pfd ref div clear up upb dn dnb vddl vss
Xup ref rst up upb vddl vss pfd_half
Xdn div rst dn dnb vddl vss pfd_half
Xrst upb dnb clear rst vddl vss pfd_reset
.ends pfd
