# vco: range sweep counted a tank that was not oscillating

One range run reported a full set of band frequencies with the oscillator
off. The sweep's bias current sources had been set with the wrong sign, so
they pulled current out of ibias. The 2 mA kick rang the passive tank, and its
zero crossings over 16 cycles still gave frequencies within 0.2% of the
oscillating tank. The swing over the last cycles was 43 uVpp.

The sign is fixed, and the range bench now fails when any band's differential
swing over its last cycles is below 0.3 Vpp, or when the bias block's currents
are not positive.
