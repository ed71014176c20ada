* Written by python -m furtapstim.trimlines from python/furtapstim/trimlines.py; do not edit.
* TRIM LINES FROM THE PARAMETER TCODE
vtrim_on62 trim_src62 0 {tcode > 62 ? vdd : 0}
rtrim_on62 trim_src62 trim_on62 1k
vtrim_on61 trim_src61 0 {tcode > 61 ? vdd : 0}
rtrim_on61 trim_src61 trim_on61 1k
vtrim_on60 trim_src60 0 {tcode > 60 ? vdd : 0}
rtrim_on60 trim_src60 trim_on60 1k
vtrim_on59 trim_src59 0 {tcode > 59 ? vdd : 0}
rtrim_on59 trim_src59 trim_on59 1k
vtrim_on58 trim_src58 0 {tcode > 58 ? vdd : 0}
rtrim_on58 trim_src58 trim_on58 1k
vtrim_on57 trim_src57 0 {tcode > 57 ? vdd : 0}
rtrim_on57 trim_src57 trim_on57 1k
vtrim_on56 trim_src56 0 {tcode > 56 ? vdd : 0}
rtrim_on56 trim_src56 trim_on56 1k
vtrim_on55 trim_src55 0 {tcode > 55 ? vdd : 0}
rtrim_on55 trim_src55 trim_on55 1k
vtrim_on54 trim_src54 0 {tcode > 54 ? vdd : 0}
rtrim_on54 trim_src54 trim_on54 1k
vtrim_on53 trim_src53 0 {tcode > 53 ? vdd : 0}
rtrim_on53 trim_src53 trim_on53 1k
vtrim_on52 trim_src52 0 {tcode > 52 ? vdd : 0}
rtrim_on52 trim_src52 trim_on52 1k
vtrim_on51 trim_src51 0 {tcode > 51 ? vdd : 0}
rtrim_on51 trim_src51 trim_on51 1k
vtrim_on50 trim_src50 0 {tcode > 50 ? vdd : 0}
rtrim_on50 trim_src50 trim_on50 1k
vtrim_on49 trim_src49 0 {tcode > 49 ? vdd : 0}
rtrim_on49 trim_src49 trim_on49 1k
vtrim_on48 trim_src48 0 {tcode > 48 ? vdd : 0}
rtrim_on48 trim_src48 trim_on48 1k
vtrim_on47 trim_src47 0 {tcode > 47 ? vdd : 0}
rtrim_on47 trim_src47 trim_on47 1k
vtrim_on46 trim_src46 0 {tcode > 46 ? vdd : 0}
rtrim_on46 trim_src46 trim_on46 1k
vtrim_on45 trim_src45 0 {tcode > 45 ? vdd : 0}
rtrim_on45 trim_src45 trim_on45 1k
vtrim_on44 trim_src44 0 {tcode > 44 ? vdd : 0}
rtrim_on44 trim_src44 trim_on44 1k
vtrim_on43 trim_src43 0 {tcode > 43 ? vdd : 0}
rtrim_on43 trim_src43 trim_on43 1k
vtrim_on42 trim_src42 0 {tcode > 42 ? vdd : 0}
rtrim_on42 trim_src42 trim_on42 1k
vtrim_on41 trim_src41 0 {tcode > 41 ? vdd : 0}
rtrim_on41 trim_src41 trim_on41 1k
vtrim_on40 trim_src40 0 {tcode > 40 ? vdd : 0}
rtrim_on40 trim_src40 trim_on40 1k
vtrim_on39 trim_src39 0 {tcode > 39 ? vdd : 0}
rtrim_on39 trim_src39 trim_on39 1k
vtrim_on38 trim_src38 0 {tcode > 38 ? vdd : 0}
rtrim_on38 trim_src38 trim_on38 1k
vtrim_on37 trim_src37 0 {tcode > 37 ? vdd : 0}
rtrim_on37 trim_src37 trim_on37 1k
vtrim_on36 trim_src36 0 {tcode > 36 ? vdd : 0}
rtrim_on36 trim_src36 trim_on36 1k
vtrim_on35 trim_src35 0 {tcode > 35 ? vdd : 0}
rtrim_on35 trim_src35 trim_on35 1k
vtrim_on34 trim_src34 0 {tcode > 34 ? vdd : 0}
rtrim_on34 trim_src34 trim_on34 1k
vtrim_on33 trim_src33 0 {tcode > 33 ? vdd : 0}
rtrim_on33 trim_src33 trim_on33 1k
vtrim_on32 trim_src32 0 {tcode > 32 ? vdd : 0}
rtrim_on32 trim_src32 trim_on32 1k
vtrim_on31 trim_src31 0 {tcode > 31 ? vdd : 0}
rtrim_on31 trim_src31 trim_on31 1k
vtrim_on30 trim_src30 0 {tcode > 30 ? vdd : 0}
rtrim_on30 trim_src30 trim_on30 1k
vtrim_on29 trim_src29 0 {tcode > 29 ? vdd : 0}
rtrim_on29 trim_src29 trim_on29 1k
vtrim_on28 trim_src28 0 {tcode > 28 ? vdd : 0}
rtrim_on28 trim_src28 trim_on28 1k
vtrim_on27 trim_src27 0 {tcode > 27 ? vdd : 0}
rtrim_on27 trim_src27 trim_on27 1k
vtrim_on26 trim_src26 0 {tcode > 26 ? vdd : 0}
rtrim_on26 trim_src26 trim_on26 1k
vtrim_on25 trim_src25 0 {tcode > 25 ? vdd : 0}
rtrim_on25 trim_src25 trim_on25 1k
vtrim_on24 trim_src24 0 {tcode > 24 ? vdd : 0}
rtrim_on24 trim_src24 trim_on24 1k
vtrim_on23 trim_src23 0 {tcode > 23 ? vdd : 0}
rtrim_on23 trim_src23 trim_on23 1k
vtrim_on22 trim_src22 0 {tcode > 22 ? vdd : 0}
rtrim_on22 trim_src22 trim_on22 1k
vtrim_on21 trim_src21 0 {tcode > 21 ? vdd : 0}
rtrim_on21 trim_src21 trim_on21 1k
vtrim_on20 trim_src20 0 {tcode > 20 ? vdd : 0}
rtrim_on20 trim_src20 trim_on20 1k
vtrim_on19 trim_src19 0 {tcode > 19 ? vdd : 0}
rtrim_on19 trim_src19 trim_on19 1k
vtrim_on18 trim_src18 0 {tcode > 18 ? vdd : 0}
rtrim_on18 trim_src18 trim_on18 1k
vtrim_on17 trim_src17 0 {tcode > 17 ? vdd : 0}
rtrim_on17 trim_src17 trim_on17 1k
vtrim_on16 trim_src16 0 {tcode > 16 ? vdd : 0}
rtrim_on16 trim_src16 trim_on16 1k
vtrim_on15 trim_src15 0 {tcode > 15 ? vdd : 0}
rtrim_on15 trim_src15 trim_on15 1k
vtrim_on14 trim_src14 0 {tcode > 14 ? vdd : 0}
rtrim_on14 trim_src14 trim_on14 1k
vtrim_on13 trim_src13 0 {tcode > 13 ? vdd : 0}
rtrim_on13 trim_src13 trim_on13 1k
vtrim_on12 trim_src12 0 {tcode > 12 ? vdd : 0}
rtrim_on12 trim_src12 trim_on12 1k
vtrim_on11 trim_src11 0 {tcode > 11 ? vdd : 0}
rtrim_on11 trim_src11 trim_on11 1k
vtrim_on10 trim_src10 0 {tcode > 10 ? vdd : 0}
rtrim_on10 trim_src10 trim_on10 1k
vtrim_on9 trim_src9 0 {tcode > 9 ? vdd : 0}
rtrim_on9 trim_src9 trim_on9 1k
vtrim_on8 trim_src8 0 {tcode > 8 ? vdd : 0}
rtrim_on8 trim_src8 trim_on8 1k
vtrim_on7 trim_src7 0 {tcode > 7 ? vdd : 0}
rtrim_on7 trim_src7 trim_on7 1k
vtrim_on6 trim_src6 0 {tcode > 6 ? vdd : 0}
rtrim_on6 trim_src6 trim_on6 1k
vtrim_on5 trim_src5 0 {tcode > 5 ? vdd : 0}
rtrim_on5 trim_src5 trim_on5 1k
vtrim_on4 trim_src4 0 {tcode > 4 ? vdd : 0}
rtrim_on4 trim_src4 trim_on4 1k
vtrim_on3 trim_src3 0 {tcode > 3 ? vdd : 0}
rtrim_on3 trim_src3 trim_on3 1k
vtrim_on2 trim_src2 0 {tcode > 2 ? vdd : 0}
rtrim_on2 trim_src2 trim_on2 1k
vtrim_on1 trim_src1 0 {tcode > 1 ? vdd : 0}
rtrim_on1 trim_src1 trim_on1 1k
vtrim_on0 trim_src0 0 {tcode > 0 ? vdd : 0}
rtrim_on0 trim_src0 trim_on0 1k
