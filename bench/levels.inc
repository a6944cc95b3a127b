* Operating levels
meas tran lv_in avg v(in) from=$&lv_from to=$&lv_to
meas tran lv_vo avg v(xch.xslice.vo) from=$&lv_from to=$&lv_to
meas tran lv_sh avg v(xch.xslice.sh) from=$&lv_from to=$&lv_to
let in_v = lv_in
let vo_mv = lv_vo*1e3
let sh_mv = lv_sh*1e3
print in_v vo_mv sh_mv
