# Receiver at the link's strongest signal

## Headroom

An older table.

## Reading

The signal TIA's load keeps 0.18 V of V_SD at ss_cold on the ones.

The sink carries 40 to 53 uA at the end of the pattern.


## Misses

No row of this run misses its limit, and every reading has a value.
