khaki-band phase margin of each stage's forward loop, by voltage and current injection
.include ../ip/khaki_band.sp
.include adc_model.sp
.include fixture.sp

* c4_core rebuilt from its parts, so each forward OTA output can be opened
xdac iref code0 code1 code2 code3 watch idac vref vref1 vref2 vraw vbuf vgate vdet vdd 0 bias_dac
xmirror idac range quiet pb1fl pb1fh pb1fq pb1bl pb1bh pb1bq pb2fl pb2fh pb2bl pb2bh vdd 0 bias_mirror
xstage1 in vo1 ota1 vref vref1 range quiet pb1fl pb1fh pb1fq pb1bl pb1bh pb1bq vdd 0 c4_stage1
xstage2 vo1 vo2 ota2 vref vref2 range pb2fl pb2fh pb2bl pb2bh vdd 0 c4_stage2
xbuffer vo2 out vbuf vgate sample vdd 0 buffer
xdetector vo2 vraw vdet watch level0 level1 code0 code1 code2 code3 detect vdd 0 detector

vinj1 vo1 ota1 dc 0 ac 0
iinj1 0 vo1 dc 0 ac 0
vinj2 vo2 ota2 dc 0 ac 0
iinj2 0 vo2 dc 0 ac 0

vin in_drive 0 dc {vdd/2}
vacq acq_drive 0 {vdd}
vpre pre_drive 0 0
vprecharge vpre 0 {vdd}

.options klu

.control
set num_threads=1
* range L codes 2 and 8, range H codes 2 and 15, then range L codes 2, 8 and 15 with
* quiet high, where only stage 1 changes
foreach mode 0 1 2
  set band = 0
  set quiet = 0
  set codes = ( 2 8 )
  set stages = ( 1 2 )
  if $mode = 1
    set band = 1
    set codes = ( 2 15 )
  end
  if $mode = 2
    set quiet = 1
    set codes = ( 2 8 15 )
    set stages = ( 1 )
  end
  foreach n $codes
    alterparam code = $n
    alterparam range_h = $band
    alterparam quiet_h = $quiet
    reset
    foreach stage $stages

      * voltage injection: Tv = -v(ota)/v(out)
      alter vinj$stage acmag = 1
      alter iinj$stage acmag = 0
      ac dec 50 1 10meg
      let tv = -v(ota$stage) / v(vo$stage)
      set voltage_plot = $curplot

      * current injection: Ti = -(current out of the OTA)/(current into the load)
      alter vinj$stage acmag = 0
      alter iinj$stage acmag = 1
      ac dec 50 1 10meg
      let from_ota = -i(vinj$stage)
      let ti = -from_ota / (from_ota + 1)

      let tv = {$voltage_plot}.tv
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let loop_mag = mag(loop)
      let loop_phase = 180 * ph(loop) / pi
      meas ac crossover when loop_mag=1 fall=1
      meas ac phase find loop_phase at=$&crossover
      let pm_deg = 180 + phase
      if phase > 0
        let pm_deg = phase - 180
      end
      alter iinj$stage acmag = 0
      echo "range $band quiet $quiet code $n, stage $stage, unity gain $&crossover Hz"
      echo "pm_deg = $&pm_deg"
      destroy all
    end
  end
end
.endc
.end
