# vi_stage's fingers merged into one device changed the offset bench's statistics

Magic writes each finger of the drawn vi_stage as a device of its own, 147 in all, and every
converter bench holds two stages. To save time, the fingers of each schematic device were first
gathered back into one device (w summed, ng the finger count) for every run. In the CI run of
the commit "The converter's benches take vi_stage's extraction with each device's fingers
gathered under its schematic name", the offset bench's parts then spread far more than in the run
before, which kept every finger: the V-to-I intercept's sigma rose from 0.951 to 1.517 mV, the
signal mirror's slope from 0.279 to 0.438% and the composed gain error's from 0.362 to 0.602%.

Cause: the kit draws W and L once a device (agauss of w and l, besides the area-scaled threshold
and mobility terms). A device of 16 fingers draws one length for all of them, where the silicon's
16 gates vary each on its own and average out.

Fix: the converter's benches take the extraction with every finger kept and named after its
schematic device (tools/merge_fingers.py), and only runs without mismatch gather the fingers
again, together with the array's merge that refuses a mismatch header (tools/merge_array.py).
