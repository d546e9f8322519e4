* the enable bench's hold switch: it joins Z to the rail opposite its driven level while its control is 1 V
vhold hold 0 pwl(0 1 1 1)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12