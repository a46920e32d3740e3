# Supply rejection at 10 kHz missed at ff_hot

The first whole run read psr_10k_db = 29.8 dB at ff_hot (30 dB at least), against 44.5 dB at tt. The loop gain at 10 kHz and 20 mA is about 50 dB there, so the open-loop supply gain was about +21 dB. At full load most of the supply current path runs through Ms and the Mp2 replica, so Ms's drain conductance is multiplied by the Mp2 mirror ratio, and only the EA's gain holds it down.

Attempts, each read by the same psr deck at ff_hot:
1. PMOS cascode bias diode lengthened to 8 um for EA gain: 29.1 dB.
2. NMOS cascodes 20/1 instead of 10/0.5: 29.1 dB.
3. PMOS cascodes at L = 0.15 um: 29.1 dB.
4. Input pair at L = 0.25 um instead of 0.18 um: 30.7 dB, and 31.4 dB with the 9 uA threshold; the tail keeps 0.25 V at the ss_cold dropout point.

Fix: the pair is 220/0.25 um. With 6.5 uA in each cascode branch the whole run read 31.6 dB at ff_hot.
