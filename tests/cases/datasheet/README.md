# Channel

A receive channel.

## Ports

| Port | Direction | Notes |
|---|---|---|
| `rfp`, `rfn` | input | 30 GHz |
| `vcc` | supply | 2.5 V |

## Use

Run it.
