# Demo cell

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.2 V |
| IOUT | output | rectified current |

## Operation

The demo cell rectifies.
