gds read build/gds/tubular_tap.gds
load tubular_tap
select top cell
# gds labels are plain labels to magic until they are made ports
port makeall
lef write build/views/tubular_tap.lef -hide
quit -noprompt
