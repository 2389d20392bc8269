mkdir -p build/lvs

# LVS refuses the estimated wire loads as ideal elements, so the drawn cell is compared with copies
# that leave them out.
for cell in hd_chan hd_ls hd_drv hd_stage; do
    sed '/^Cwire_/d' cells/$cell.spice > build/lvs/$cell.spice
done
