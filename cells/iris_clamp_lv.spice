* iris_clamp_lv: lv power-rail clamp tile, iris_clamp_det driving 16 clamp fingers
* vdd and vss are rails that pass through the tile.

.subckt iris_clamp_lv iovdd iovss vdd vss
xdet iovdd iovss c d f iris_clamp_det
xf1 iovdd iovss f d c iris_clamp_finger
xf2 iovdd iovss f d c iris_clamp_finger
xf3 iovdd iovss f d c iris_clamp_finger
xf4 iovdd iovss f d c iris_clamp_finger
xf5 iovdd iovss f d c iris_clamp_finger
xf6 iovdd iovss f d c iris_clamp_finger
xf7 iovdd iovss f d c iris_clamp_finger
xf8 iovdd iovss f d c iris_clamp_finger
xf9 iovdd iovss f d c iris_clamp_finger
xf10 iovdd iovss f d c iris_clamp_finger
xf11 iovdd iovss f d c iris_clamp_finger
xf12 iovdd iovss f d c iris_clamp_finger
xf13 iovdd iovss f d c iris_clamp_finger
xf14 iovdd iovss f d c iris_clamp_finger
xf15 iovdd iovss f d c iris_clamp_finger
xf16 iovdd iovss f d c iris_clamp_finger
.ends iris_clamp_lv
