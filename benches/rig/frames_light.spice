* LIGHT
* After the trim read, three dark frames, a full-scale frame, a dark frame, a second full-scale frame and a
* last dark frame. vlight carries the light, so that its current can be saved.
.param light=6n
.param bright_first={t_pixel + 3*t_row} bright_second={t_pixel + 5*t_row}
vlight pd light 0
ilight light vss pwl(0 0
+ {bright_first + t_light} 0 {bright_first + t_light + edge} {light}
+ {bright_first + t_light_end} {light} {bright_first + t_light_end + edge} 0
+ {bright_second + t_light} 0 {bright_second + t_light + edge} {light}
+ {bright_second + t_light_end} {light} {bright_second + t_light_end + edge} 0)
