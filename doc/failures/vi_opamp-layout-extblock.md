# vi_opamp layout: RZ had no EXTBlock

The first extraction of vi_opamp found no rppd, because Magic writes the resistor without
EXTBlock (111/0), and the kit's decks do not recognise an rppd without it. The layout script now
adds the layer to the GDS it has written, 0.18 um round RZ's poly (Rppd.d), through KLayout's
Python module. RZ is drawn without the PCell's guard ring, whose pSD would sit 0.2 um from the
EXTBlock edge against the 0.31 um of EXTB.c; the NMOS rings tie the substrate nearby.
