* LIGHT
* After the trim read, three dark frames, a full-scale frame, a dark frame, a frame of over times the full-scale
* light, the dark frame after it, a second full-scale frame and a last dark frame. vlight carries the light, so
* that its current can be saved.
.param light=6n over=1 photo_floor=0.02 photo_knee=0.01
.param bright_first={t_pixel + 3*t_row} over_frame={t_pixel + 5*t_row} bright_second={t_pixel + 7*t_row}
vlight pd light 0
vphoto photo 0 pwl(0 0
+ {bright_first + t_light} 0 {bright_first + t_light + edge} {light}
+ {bright_first + t_light_end} {light} {bright_first + t_light_end + edge} 0
+ {over_frame + t_light} 0 {over_frame + t_light + edge} {over*light}
+ {over_frame + t_light_end} {over*light} {over_frame + t_light_end + edge} 0
+ {bright_second + t_light} 0 {bright_second + t_light + edge} {light}
+ {bright_second + t_light_end} {light} {bright_second + t_light_end + edge} 0)

* PHOTODIODE CLAMP
* The bench stands in for the sensor here. Lit past full scale, PD falls below VSS until the photodiode's own
* forward current takes the light, near -0.2 V on the kit's junctions. ngspice cannot follow it: past fcs*php,
* 0.1 V forward on the kit's photodiode, its diode takes the sidewall charge with the bottom junction's F1, so
* the charge steps and the run stops (timestep too small). The light therefore fades out between about 0.02
* and -0.06 V on PD, and PD rests above -0.08 V with the column already cut off. Above 0.3 V on PD the light
* is vphoto's, 1 A a volt, to double precision, so every frame up to full scale sees a plain current source.
blight light vss i = v(photo)*0.5*(1 + tanh((v(pd) + {photo_floor})/{photo_knee}))
