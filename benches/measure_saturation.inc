* =============================================================================
* measure_saturation.inc  --  smallest saturation margin of listed devices
* =============================================================================

* saturation_devices lists device paths as @ names take them, for example
* m.xamp.xmtail.msky130_fd_pr__nfet_01v8. Magnitudes are taken, so NMOS and
* PMOS read alike. An unknown @ name leaves the vector at its old value, so
* each read starts from a value that no device gives and fails the measure.
unlet saturation_min
unset saturation_device
let saturation_ok = 0
let saturation_count = 0
let saturation_smallest = 1e30

* inputs
if $?saturation_devices
  let saturation_ok = 1
end
if saturation_ok = 0
  echo "Error: measure_saturation: saturation_devices is not set"
end

* each device
if saturation_ok
  foreach saturation_name $saturation_devices
    let saturation_vds = 1e30
    let saturation_vdsat = 1e30
    let saturation_vds = @{$saturation_name}[vds]
    let saturation_vdsat = @{$saturation_name}[vdsat]
    if abs(saturation_vds) >= 1e30
      echo "Error: measure_saturation: no vds for $saturation_name"
      let saturation_ok = 0
    end
    if abs(saturation_vdsat) >= 1e30
      echo "Error: measure_saturation: no vdsat for $saturation_name"
      let saturation_ok = 0
    end
    let saturation_value = abs(saturation_vds) - abs(saturation_vdsat)
    if saturation_value < saturation_smallest
      let saturation_smallest = saturation_value
      set saturation_device = "$saturation_name"
    end
    let saturation_count = saturation_count + 1
  end
end
if saturation_ok
  if saturation_count = 0
    echo "Error: measure_saturation: saturation_devices is empty"
    let saturation_ok = 0
  end
end

if saturation_ok
  let saturation_min = saturation_smallest
else
  unset saturation_device
end
