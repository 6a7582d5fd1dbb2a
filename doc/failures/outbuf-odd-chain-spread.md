# outbuf: corner spread with three stages

With feedback around the first inverter and only two more stages, the output duty cycle from a 0.5 V sine (50 ohm source, scratch decks) was 49.9% at tt, 51.6% at ss and 48.1% at ff, which leaves too little room inside 48 to 52%. The first stage settles near its own threshold, which sits lower against vdd at ff than at ss, and the two following stages added a further 1.3 points at ss. A fourth stage makes the output the inverse of the first drain, so these two errors now act in opposite directions. From the same sine at 0.5 V and 0.9 V the four-stage buffer stays within 49.5 to 50.5% at tt, ss and ff.
