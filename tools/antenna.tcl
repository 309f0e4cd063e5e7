crashbackups stop
gds read $env(ANTENNA_GDS)
load $env(ANTENNA_CELL)
select top cell
extract do local
extract all

# extraction leaves its warnings as feedback, so clear them before counting the check's own
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback: [feedback count]"
quit -noprompt
