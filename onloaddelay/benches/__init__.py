"""Sign-off benches"""
