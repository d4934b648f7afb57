# Gain: low on the extracted core at the fast, hot, low-supply crossing

With the core extracted, the step bench's gain at ff_hot with a 1.7 V supply fell from 3.929 to 3.894
against the row's floor of 3.88 (`signoff sim signoff/rowmend.toml step --corner ff_hot --samples 0`, which
also runs the gain_fast_low_supply row at 1.7 V), and at ff_hot itself from 3.974 to 3.933. The layout adds
about 1.9 fF between INN and OUT and raises Cgd2 at the top of the swing from 6.8 to 8.7 fF, and every fF
across Cf' costs about 0.5% of gain. The extra MIM piece of Cs had been sized on the schematic's 2 fF
estimate, so the whole spread of the corners and crossings (3.894 to 3.992) sat below 4.

The piece went from 5.85 to 6.4 um square (about 73 to 87 fF). The sign-off run named in the README then gives
3.947 at ff_hot and 1.7 V and 4.051 at ss_cold, the least and the greatest, with 0.067 and 0.069 of margin to the row's limits.
