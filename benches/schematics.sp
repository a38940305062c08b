* ---------------------------------------------------------------------------
* schematics.sp    every leaf cell's schematic
* ---------------------------------------------------------------------------
* signoff drops the definitions of the cells that a configuration lists, so
* a deck that includes this file gets the others from their schematics.

.include ../cells/pixel.sp
.include ../cells/colload.sp
.include ../cells/dssample.sp
.include ../cells/dsota.sp
.include ../cells/rdrbuf.sp
.include ../cells/rdrsw.sp
.include ../cells/rowdrv.sp
.include ../cells/lvlshift.sp
