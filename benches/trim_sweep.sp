* Written by python -m furtapstim.trimlines from python/furtapstim/trimlines.py; do not edit.
* TRIM LINES FROM V(CODE), FOR A DC SWEEP
btrim_on62 trim_src62 0 v = v(code) > 62.5 ? {vdd} : 0
rtrim_on62 trim_src62 trim_on62 1k
btrim_on61 trim_src61 0 v = v(code) > 61.5 ? {vdd} : 0
rtrim_on61 trim_src61 trim_on61 1k
btrim_on60 trim_src60 0 v = v(code) > 60.5 ? {vdd} : 0
rtrim_on60 trim_src60 trim_on60 1k
btrim_on59 trim_src59 0 v = v(code) > 59.5 ? {vdd} : 0
rtrim_on59 trim_src59 trim_on59 1k
btrim_on58 trim_src58 0 v = v(code) > 58.5 ? {vdd} : 0
rtrim_on58 trim_src58 trim_on58 1k
btrim_on57 trim_src57 0 v = v(code) > 57.5 ? {vdd} : 0
rtrim_on57 trim_src57 trim_on57 1k
btrim_on56 trim_src56 0 v = v(code) > 56.5 ? {vdd} : 0
rtrim_on56 trim_src56 trim_on56 1k
btrim_on55 trim_src55 0 v = v(code) > 55.5 ? {vdd} : 0
rtrim_on55 trim_src55 trim_on55 1k
btrim_on54 trim_src54 0 v = v(code) > 54.5 ? {vdd} : 0
rtrim_on54 trim_src54 trim_on54 1k
btrim_on53 trim_src53 0 v = v(code) > 53.5 ? {vdd} : 0
rtrim_on53 trim_src53 trim_on53 1k
btrim_on52 trim_src52 0 v = v(code) > 52.5 ? {vdd} : 0
rtrim_on52 trim_src52 trim_on52 1k
btrim_on51 trim_src51 0 v = v(code) > 51.5 ? {vdd} : 0
rtrim_on51 trim_src51 trim_on51 1k
btrim_on50 trim_src50 0 v = v(code) > 50.5 ? {vdd} : 0
rtrim_on50 trim_src50 trim_on50 1k
btrim_on49 trim_src49 0 v = v(code) > 49.5 ? {vdd} : 0
rtrim_on49 trim_src49 trim_on49 1k
btrim_on48 trim_src48 0 v = v(code) > 48.5 ? {vdd} : 0
rtrim_on48 trim_src48 trim_on48 1k
btrim_on47 trim_src47 0 v = v(code) > 47.5 ? {vdd} : 0
rtrim_on47 trim_src47 trim_on47 1k
btrim_on46 trim_src46 0 v = v(code) > 46.5 ? {vdd} : 0
rtrim_on46 trim_src46 trim_on46 1k
btrim_on45 trim_src45 0 v = v(code) > 45.5 ? {vdd} : 0
rtrim_on45 trim_src45 trim_on45 1k
btrim_on44 trim_src44 0 v = v(code) > 44.5 ? {vdd} : 0
rtrim_on44 trim_src44 trim_on44 1k
btrim_on43 trim_src43 0 v = v(code) > 43.5 ? {vdd} : 0
rtrim_on43 trim_src43 trim_on43 1k
btrim_on42 trim_src42 0 v = v(code) > 42.5 ? {vdd} : 0
rtrim_on42 trim_src42 trim_on42 1k
btrim_on41 trim_src41 0 v = v(code) > 41.5 ? {vdd} : 0
rtrim_on41 trim_src41 trim_on41 1k
btrim_on40 trim_src40 0 v = v(code) > 40.5 ? {vdd} : 0
rtrim_on40 trim_src40 trim_on40 1k
btrim_on39 trim_src39 0 v = v(code) > 39.5 ? {vdd} : 0
rtrim_on39 trim_src39 trim_on39 1k
btrim_on38 trim_src38 0 v = v(code) > 38.5 ? {vdd} : 0
rtrim_on38 trim_src38 trim_on38 1k
btrim_on37 trim_src37 0 v = v(code) > 37.5 ? {vdd} : 0
rtrim_on37 trim_src37 trim_on37 1k
btrim_on36 trim_src36 0 v = v(code) > 36.5 ? {vdd} : 0
rtrim_on36 trim_src36 trim_on36 1k
btrim_on35 trim_src35 0 v = v(code) > 35.5 ? {vdd} : 0
rtrim_on35 trim_src35 trim_on35 1k
btrim_on34 trim_src34 0 v = v(code) > 34.5 ? {vdd} : 0
rtrim_on34 trim_src34 trim_on34 1k
btrim_on33 trim_src33 0 v = v(code) > 33.5 ? {vdd} : 0
rtrim_on33 trim_src33 trim_on33 1k
btrim_on32 trim_src32 0 v = v(code) > 32.5 ? {vdd} : 0
rtrim_on32 trim_src32 trim_on32 1k
btrim_on31 trim_src31 0 v = v(code) > 31.5 ? {vdd} : 0
rtrim_on31 trim_src31 trim_on31 1k
btrim_on30 trim_src30 0 v = v(code) > 30.5 ? {vdd} : 0
rtrim_on30 trim_src30 trim_on30 1k
btrim_on29 trim_src29 0 v = v(code) > 29.5 ? {vdd} : 0
rtrim_on29 trim_src29 trim_on29 1k
btrim_on28 trim_src28 0 v = v(code) > 28.5 ? {vdd} : 0
rtrim_on28 trim_src28 trim_on28 1k
btrim_on27 trim_src27 0 v = v(code) > 27.5 ? {vdd} : 0
rtrim_on27 trim_src27 trim_on27 1k
btrim_on26 trim_src26 0 v = v(code) > 26.5 ? {vdd} : 0
rtrim_on26 trim_src26 trim_on26 1k
btrim_on25 trim_src25 0 v = v(code) > 25.5 ? {vdd} : 0
rtrim_on25 trim_src25 trim_on25 1k
btrim_on24 trim_src24 0 v = v(code) > 24.5 ? {vdd} : 0
rtrim_on24 trim_src24 trim_on24 1k
btrim_on23 trim_src23 0 v = v(code) > 23.5 ? {vdd} : 0
rtrim_on23 trim_src23 trim_on23 1k
btrim_on22 trim_src22 0 v = v(code) > 22.5 ? {vdd} : 0
rtrim_on22 trim_src22 trim_on22 1k
btrim_on21 trim_src21 0 v = v(code) > 21.5 ? {vdd} : 0
rtrim_on21 trim_src21 trim_on21 1k
btrim_on20 trim_src20 0 v = v(code) > 20.5 ? {vdd} : 0
rtrim_on20 trim_src20 trim_on20 1k
btrim_on19 trim_src19 0 v = v(code) > 19.5 ? {vdd} : 0
rtrim_on19 trim_src19 trim_on19 1k
btrim_on18 trim_src18 0 v = v(code) > 18.5 ? {vdd} : 0
rtrim_on18 trim_src18 trim_on18 1k
btrim_on17 trim_src17 0 v = v(code) > 17.5 ? {vdd} : 0
rtrim_on17 trim_src17 trim_on17 1k
btrim_on16 trim_src16 0 v = v(code) > 16.5 ? {vdd} : 0
rtrim_on16 trim_src16 trim_on16 1k
btrim_on15 trim_src15 0 v = v(code) > 15.5 ? {vdd} : 0
rtrim_on15 trim_src15 trim_on15 1k
btrim_on14 trim_src14 0 v = v(code) > 14.5 ? {vdd} : 0
rtrim_on14 trim_src14 trim_on14 1k
btrim_on13 trim_src13 0 v = v(code) > 13.5 ? {vdd} : 0
rtrim_on13 trim_src13 trim_on13 1k
btrim_on12 trim_src12 0 v = v(code) > 12.5 ? {vdd} : 0
rtrim_on12 trim_src12 trim_on12 1k
btrim_on11 trim_src11 0 v = v(code) > 11.5 ? {vdd} : 0
rtrim_on11 trim_src11 trim_on11 1k
btrim_on10 trim_src10 0 v = v(code) > 10.5 ? {vdd} : 0
rtrim_on10 trim_src10 trim_on10 1k
btrim_on9 trim_src9 0 v = v(code) > 9.5 ? {vdd} : 0
rtrim_on9 trim_src9 trim_on9 1k
btrim_on8 trim_src8 0 v = v(code) > 8.5 ? {vdd} : 0
rtrim_on8 trim_src8 trim_on8 1k
btrim_on7 trim_src7 0 v = v(code) > 7.5 ? {vdd} : 0
rtrim_on7 trim_src7 trim_on7 1k
btrim_on6 trim_src6 0 v = v(code) > 6.5 ? {vdd} : 0
rtrim_on6 trim_src6 trim_on6 1k
btrim_on5 trim_src5 0 v = v(code) > 5.5 ? {vdd} : 0
rtrim_on5 trim_src5 trim_on5 1k
btrim_on4 trim_src4 0 v = v(code) > 4.5 ? {vdd} : 0
rtrim_on4 trim_src4 trim_on4 1k
btrim_on3 trim_src3 0 v = v(code) > 3.5 ? {vdd} : 0
rtrim_on3 trim_src3 trim_on3 1k
btrim_on2 trim_src2 0 v = v(code) > 2.5 ? {vdd} : 0
rtrim_on2 trim_src2 trim_on2 1k
btrim_on1 trim_src1 0 v = v(code) > 1.5 ? {vdd} : 0
rtrim_on1 trim_src1 trim_on1 1k
btrim_on0 trim_src0 0 v = v(code) > 0.5 ? {vdd} : 0
rtrim_on0 trim_src0 trim_on0 1k
