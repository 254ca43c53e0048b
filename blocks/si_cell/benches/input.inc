* the input of the si_cell benches: an ideal current iin into the first cell's in pin while it samples
* (phi1), into a dump node at 0.5 V between samples (bench only). Included by common.inc and by the pattern
* bench.
iin 0 nin {iin}
sin nin in ph1 0 swin
sdump nin vdump ph1b 0 swin
vdump vdump 0 0.5
.model swin sw vt=0.3 vh=0 ron=1 roff=1e12
