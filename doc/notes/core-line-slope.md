# Local line slope of 7 %/V at fs, 125 C, 1.62 V

The DC line row is a secant over 1.62 V to 1.98 V and read 2.0 %/V at fs, 125 C, 1.62 V, low R, but the outputs moved 7 %/V between 1.62 V and 1.63 V there, and 5.4 %/V at ss_hot_lv_low. The op-amp's redesign did not change it, so the cause sat in the core. At 125 C the four 18.3 um drop segments put IOUTD 90 mV to 100 mV below V_Z, so the output leg had more room than the Z and R legs. As the supply falls those legs approach triode, PG moves down to hold their current, and the output leg takes the difference.

A fifth segment of 18.3 um brought IOUTD to V_Z hot, but cold, where IOUTD already sat above V_Z, it left the output leg short and gave 4.1 %/V at ss, -40 C, 1.62 V, low R. The drop has no coefficient that follows V_Z over temperature, so we split the difference: five segments of 16.8 um. The largest local slope is then 2.50 %/V at ss, -40 C, 1.62 V, low R and 2.50 %/V at fs, 125 C, low R, and at most 1.44 %/V at the other corners and crossings (line bench on the extracted core, project row line_slope, 3 %/V).
