# vi_stage: contact rings painted as areas

The isolbox's N+ tie ring and the vss substrate tie were first painted as contact areas (nsc and
psc) over the whole ring. Magic cuts such a ring into rectangular tiles and fills each tile with
its own array of cuts, so cuts from neighbouring tiles crowded each other (520 Cnt.b errors) and
sat too near the diffusion edge (110 Cnt.c errors).

The rings are now diffusion with a 0.3 um Metal1 line over the middle, and single 0.16 um
contacts placed every 0.6 um (every 1 um on the substrate tie), as the array's ring contacts are.
