# DACA layout: tap contacts and diode straps

The first layout written by layout/daca.tcl matched its schematic in LVS but failed the kit's DRC deck, with 2670 Cnt.c markers, 1780 Cnt.g2 markers and 40 M1.a markers (`signoff run signoff/daca.toml --only drc,lvs`, first run on the drawn layout).

The well and substrate taps were painted as psc and nsc strips 0.6 um wide. Magic fills such a strip with two rows of contacts, which leaves 0.05 um of Activ around each contact where Cnt.c asks for 0.07 um, and pSD overlaps the contacts by 0.08 um where Cnt.g2 asks for 0.09 um. The strips are now 0.44 um wide, so Magic places a single row of contacts in the middle of each.

The Metal1 that ties the gate of each diode-connected load to its drain ended below the top edge of the gate contact. The step left a Metal1 piece narrower than the 0.16 um of M1.a, twice at each of the 20 loads. The strap now ends level with the top of the gate contact.

With both changes the layout passes DRC and LVS (186 devices and 17 ports match), in the second run of the same command.
