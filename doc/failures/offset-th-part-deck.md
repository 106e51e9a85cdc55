# Offset bench stopped at its T/H part after th gained a second source

The offset bench reads the T/H pedestal from benches/th.sp, and found its run by the line
`tran 0.2n 7.1u` to give it a 1 ns step limit. Once th ran twice, from 1 kOhm and from 10 kOhm,
with its own step limits, the bench stopped on every sample at tt with "th.sp has no 'tran 0.2n
7.1u' line to give a step limit" (signoff sim offset --samples 2), so no offset row could be
read. It also read every "level ... pedestal" line, which would have mixed the two sources.

Fix: the offset bench runs th's first run alone (`while run < 1`), from the 1 kOhm source that the
converter's benches drive, with a 1 ns step limit, and reads only its "1k: level" lines; a th
without those lines fails the part. Two samples at tt then gave offset parts within the CI run's
scatter (pedestal part -0.564 and -0.534 mV).
