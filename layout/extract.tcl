set block $env(BLOCK)
load build/layout/$block
select top cell
extract path build/layout
extract all
ext2spice lvs
ext2spice cthresh infinite
ext2spice -p build/layout -o build/layout/${block}_extracted.spice
quit -noprompt
