load build/layout/vtc
select top cell
extract path build/layout
extract all
ext2spice lvs
ext2spice cthresh infinite
ext2spice -p build/layout -o build/layout/vtc_extracted.spice
quit -noprompt
