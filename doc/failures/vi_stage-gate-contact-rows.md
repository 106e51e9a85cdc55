# vi_stage: pSD too close to the HV gates

The first layout asked the kit's MOS generator for gate contacts along the top only (botc 0), so
that the dummies' stripes could drop straight onto their guard rings. KLayout then found 136
pSD.i1 errors on the PMOS (pSD 0.22 um past the gate, 0.40 needed inside ThickGateOx) and ten
pSD.j1 errors on the follower, whose guard-ring pSD came within 0.22 um of its gates.

Without the bottom contact row the generator pulls the implant and the ring in too far for
thick-oxide devices. Every device now has contact rows at both ends (botc 1), and the dummies
are tied on Metal2 instead: their stripes go to a bar of their own, which meets the top gate bar,
which is tied to the ring on Metal1.
