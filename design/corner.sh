# Model sections of the five corners, sourced by the design scripts
#   corner_models SCRIPT CORNER sets mos, res, cap and hbt, or stops naming SCRIPT
corner_models() {
    case $2 in
        typical) mos=mos_tt res=res_typ cap=cap_typ hbt=hbt_typ ;;
        slow) mos=mos_ss res=res_wcs cap=cap_wcs hbt=hbt_wcs ;;
        fast) mos=mos_ff res=res_bcs cap=cap_bcs hbt=hbt_bcs ;;
        slow_devices_fast_passives) mos=mos_ss res=res_bcs cap=cap_bcs hbt=hbt_wcs ;;
        fast_devices_slow_passives) mos=mos_ff res=res_wcs cap=cap_wcs hbt=hbt_bcs ;;
        *) echo "$1: unknown corner '$2'" >&2; exit 2 ;;
    esac
}
