model adcbuffer: static transfer and supply current of the ADC's input buffer
* ---------------------------------------------------------------------------
* adcbuffer.sp    ADC input buffer at DC, on and off
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

.param vddd_level = 1.2

vsupply  avdd  0  {vdd}
vlogic   dvdd  0  {vddd_level}
von      on    0  {vddd_level}
ibadc    avdd  ibadc  5u
vbus     bus   0  1.6

xbuf     bus  ain  ibadc  on  dvdd  avdd  0  adcbuf
cain     ain  0  2.8p

.control
set noaskquit

* ---------------------------------------------------------------------------
* Transfer over the input range
* ---------------------------------------------------------------------------
dc vbus 0.8 2.4 0.1
wrdata buffer.txt v(ain)

* ---------------------------------------------------------------------------
* Supply current, on and off
* ---------------------------------------------------------------------------
op
let buffer_on_a = -i(vsupply)
echo "buffer_on_a = $&buffer_on_a"
alter von dc = 0
op
let buffer_off_a = -i(vsupply)
echo "buffer_off_a = $&buffer_off_a"
.endc

.end
