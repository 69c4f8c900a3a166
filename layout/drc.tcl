set block $env(BLOCK)
drc euclidean on
drc style drc(full)
load build/layout/$block
select top cell
drc check
drc catchup
puts "DRC errors [drc list count total]"
foreach {why rects} [drc listall why] { puts "[llength $rects] $why" }
quit -noprompt
