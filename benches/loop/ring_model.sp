* BEHAVIOURAL RING
* Fitted at the corner to the whole core's free-running runs and single injections.
.model ringm ring_behav f0=${f0} kf=${kf} k2=${k2} code0=64 fc=${fc}
+ kinj=${kinj} late=${late} phinj=${phinj} loss=${loss} a4=${a4} b4=${b4} a6=${a6} b6=${b6} a8=${a8} b8=${b8} theta0=${theta0}
+ vsupply=${vsupply} vhigh=${vhigh} vlow=${vlow}
+ crossing=${crossing}
+ trf=${trf} trfdiv=25p rout=200 steps=${steps} injsteps=20
+ finestep=${finestep} tedge=1n tperiod=${tperiod} before=${before} after=${after} startfine=${startfine}
