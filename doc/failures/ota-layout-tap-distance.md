# NMOS cascode fingers too far from their tap

The first drawn OTA had one substrate tap strip under each row of devices. Magic's full rules flagged 40 places at the top ends of the NMOS cascode's 15 um fingers, at more than 15 um from the nearest p-tap (LU.2). The narrower rows passed.

Fix: every row now has a second tap strip between its gate contacts and its gate tracks, tied to the lower one with local interconnect at the row's end. The next run of Magic's DRC on the GDS found no errors, and the kit's KLayout deck passed it too.
