# khaki-band

khaki-band is a programmable audio band-pass channel for SKY130.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | signal |

## Views

| View | File | Made by |
|---|---|---|
| schematic | ip/khaki_band.sp | by hand |
| symbol | ip/khaki_band.sym | by hand |
| layout | build/layout/khaki_band.gds | make layout |
| abstract | build/layout/khaki_band.lef | make layout |
| behavioural model | model/khaki_band.va | by hand |

## Blocks

| Block | File | Contents |
|---|---|---|
| khaki_band | ip/khaki_band.sp | top level, instances only |
