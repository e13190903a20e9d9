* Feedback divider

.subckt fb_divider vout vfb vss

* upper half, four rhigh segments of about 11.9 Mohm
* 0.5u wide: 47.5 Mohm a half, 10 nA at 0.95 V
* segments keep the body capacitance distributed along the string
xrtop1 vout ntop1 vss rhigh w=0.5u l=4016u b=0
xrtop2 ntop1 ntop2 vss rhigh w=0.5u l=4016u b=0
xrtop3 ntop2 ntop3 vss rhigh w=0.5u l=4016u b=0
xrtop4 ntop3 vfb vss rhigh w=0.5u l=4016u b=0

* lower half, same segments
xrbot1 vfb nbot1 vss rhigh w=0.5u l=4016u b=0
xrbot2 nbot1 nbot2 vss rhigh w=0.5u l=4016u b=0
xrbot3 nbot2 nbot3 vss rhigh w=0.5u l=4016u b=0
xrbot4 nbot3 vss vss rhigh w=0.5u l=4016u b=0

* feed-forward capacitors, about 5.4 pF each
* the upper one is larger by the amplifier and clamp input capacitance on vfb
xctop vout vfb cap_cmim w=60u l=60.3u
xcbot vfb vss cap_cmim w=60u l=60u

* Estimate the wire loads (written by tools/wire_load.py)
cwire_nbot1 nbot1 vss 2.0f
cwire_nbot2 nbot2 vss 2.0f
cwire_nbot3 nbot3 vss 2.0f
cwire_ntop1 ntop1 vss 2.0f
cwire_ntop2 ntop2 vss 2.0f
cwire_ntop3 ntop3 vss 2.0f
cwire_vfb vfb vss 3.0f
cwire_vout vout vss 2.0f

.ends fb_divider
