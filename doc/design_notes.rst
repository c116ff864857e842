Design notes
============

Each entry is a design failure met while building the macro: what failed, the cause, and the fix.

Sense-amplifier decision read too early
    saoff at ss, -40 C gave a false offset of +6.2 mV at nominal matching. Within a few millivolts of balance the latch sits near 0.7 V for more than 1 ns, and the bench read dout 1.2 ns after sae. The bench now reads the decision 3 ns after sae, and the nominal offset is 0.2 mV. A real read sees far more than 120 mV, so only metastable inputs are affected.

Array leakage bench did not finish its operating point
    The whole-array leak run had not finished its operating point after 10 minutes with the default sparse solver. With ``.option klu`` the bench takes about 2.3 minutes.

Device currents read after a transient
    Reading ``@device[id]`` after a transient gave hundreds of nanoamperes where picoamperes were expected. The leak bench now saves the currents as vectors and averages them with ``meas``.

Measures of a second transient
    After a second ``tran`` in one deck, the first run's measures are only reachable as ``tran1.NAME``. The leak bench reads its zero-bias values that way.

Isolation gates left open in hold
    With iso low while the array is idle, a latched sense node holds one isolation PMOS across vdd, and one column's leakage at tt, 105 C rose from 4.0 to 14.6 nA at 0 V and from 0.56 to 11.1 nA at -0.6 V (a ratio near 0.76). The same sense node, left at 0 V, also shares its charge with a precharged bitline at the next clock rise. The isolation gates must be on whenever the column precharges.
