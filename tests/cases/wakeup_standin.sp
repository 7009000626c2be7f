* Stand-in of the assembled wake-up deck: prints a case line and a wake time of 2 + start us
.param start=0
.csparam start={start}
v1 a 0 1
r1 a 0 1k
.control
op
let wake = 2 + start
echo start $&start case 0: stand-in / wake $&wake us
echo "wake_us = $&wake"
.endc
.end
